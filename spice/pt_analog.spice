* ------------------------------------------------------------------------------------------
* pt_analog.spice   the analog blocks of the probe
* ------------------------------------------------------------------------------------------
.subckt pt_analog VDD VSS BIAS_EN RANGE EN TCLK RCLK
* bias cell: diode PMOS on diode NMOS; VX carries both thresholds' drift. Its mirror input
* leg (a copy of the bias PMOS, drawn interleaved with it) sources into VBN.
xbias VDDB VSS VX VBN pt_bias
* mirror: RANGE picks 1 or 4 diode units for the leg's constant current
xmir  VDD VSS RANGE VBP VBN T pt_mirror
* temperature ring: 5 shared-starver cells and a starved NAND, tapped at stage 2's output
xtr   VDD VSS VBP VBN EN TAP pt_tring
* reference ring: MIM-loaded plain inverters and a NAND
xrr   VDD VSS EN ROSC pt_rring
* one buffer on each ring squares up its edge and drives the counter's clock net; the tap's
* buffer is gated by BIAS_EN, since the tapped node decays through its trip with the bias off
xbt   VDD VSS BIAS_EN TAP TCLK pt_tbuf
xbr   VDD VSS ROSC RCLK pt_buf
* power-down: BIAS_EN low cuts the bias stack and the mirror's input leg from VDD at the
* header (VDDB), pulls VX, VBN and T to VSS and VBP to VDD. The start-up leg restarts the
* mirror's replica loop, which can rest at zero current, after a wake. Both last, so that
* the other blocks' mismatch draws stay those they were before them.
xpdn  VDD VSS BIAS_EN BENB VDDB VX VBN VBP T pt_pdn
xsu   VDD VSS BENB T VBP VBN pt_start
.ends pt_analog
