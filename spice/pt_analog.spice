* pt_analog: the five analog blocks of Pertherm, wired as architecture.md draws them.
* Hand-written SPICE level above the xschem leaves (pt_bias, pt_mirror, pt_tcell, pt_tnand,
* pt_rcell, pt_buf) and the SPICE rings (pt_tring, pt_rring).
*   VDD VSS  supply
*   RANGE    1 = high range (4x starve current), from pt_ctrl
*   EN       1 = both rings run, from pt_ctrl
*   TCLK     temperature ring clock to pt_ctrl's counter
*   RCLK     reference ring clock to pt_ctrl's counter
.subckt pt_analog VDD VSS RANGE EN TCLK RCLK
* bias cell: diode PMOS on diode NMOS, always on; VX carries both thresholds' drift. Its
* mirror input leg (a copy of the bias PMOS, drawn interleaved with it) sources into VBN.
xbias VDD VSS VX VBN pt_bias
* mirror: RANGE picks 1 or 4 diode units for the leg's constant current
xmir  VDD VSS RANGE VBP VBN pt_mirror
* temperature ring: 5 shared-starver cells and a starved NAND, 11 inversions
xtr   VDD VSS VBP VBN EN TOSC pt_tring
* reference ring: MIM-loaded plain inverters and a NAND
xrr   VDD VSS EN ROSC pt_rring
* one buffer on each ring squares up its edge and drives the counter's clock net
xbt   VDD VSS TOSC TCLK pt_buf
xbr   VDD VSS ROSC RCLK pt_buf
.ends pt_analog
