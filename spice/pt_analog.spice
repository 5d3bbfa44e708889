* ------------------------------------------------------------------------------------------
* pt_analog.spice   the five analog blocks of the probe
* ------------------------------------------------------------------------------------------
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
