* ------------------------------------------------------------------------------------------
* ring_point.sp   one model ring point, both ranges
* ------------------------------------------------------------------------------------------
* ---- ring point @TAG@: @TEMP@ C, @VDD@ V ----
* The first laps after EN run off their steady period while the starving nodes give up the
* charge that they held with the ring stopped, so periods are taken from the third rising edge.
option temp=@TEMP@
alter vdd dc=@VDD@
alter vrg dc=0
tran @STEP_LO@ @STOP_LO@
meas tran @TAG@_t3 when v(tclk)=@VMID@ rise=3
meas tran @TAG@_t4 when v(tclk)=@VMID@ rise=4
meas tran @TAG@_t6 when v(tclk)=@VMID@ rise=6
meas tran @TAG@_t7 when v(tclk)=@VMID@ rise=7
meas tran @TAG@_r1 when v(rclk)=@VMID@ rise=3
meas tran @TAG@_r2 when v(rclk)=@VMID@ rise=19
let @TAG@_ft_lo = 4/(@TAG@_t7 - @TAG@_t3)
let @TAG@_lo_step = (@TAG@_t7 - @TAG@_t6)/(@TAG@_t4 - @TAG@_t3)
let @TAG@_fr = 16/(@TAG@_r2 - @TAG@_r1)
echo "ring_lo @TAG@ @TEMP@ @VDD@ $&@TAG@_ft_lo $&@TAG@_fr $&@TAG@_lo_step"
alter vrg dc=@VDD@
tran @STEP_HI@ @STOP_HI@
meas tran @TAG@_h3 when v(tclk)=@VMID@ rise=3
meas tran @TAG@_h4 when v(tclk)=@VMID@ rise=4
meas tran @TAG@_h6 when v(tclk)=@VMID@ rise=6
meas tran @TAG@_h7 when v(tclk)=@VMID@ rise=7
let @TAG@_ft_hi = 4/(@TAG@_h7 - @TAG@_h3)
let @TAG@_hi_step = (@TAG@_h7 - @TAG@_h6)/(@TAG@_h4 - @TAG@_h3)
echo "ring_hi @TAG@ @TEMP@ @VDD@ $&@TAG@_ft_hi $&@TAG@_hi_step"
