* ---- ring point @TAG@: @TEMP@ C, @VDD@ V ----
* The first laps after EN run fast while the starving nodes give up the charge that they held
* with the ring stopped, so periods are taken from the third rising edge on.
option temp=@TEMP@
alter vdd dc=@VDD@
alter vrg dc=0
tran @STEP_LO@ @STOP_LO@
meas tran @TAG@_t3 when v(tclk)=@VMID@ rise=3
meas tran @TAG@_t4 when v(tclk)=@VMID@ rise=4
meas tran @TAG@_t5 when v(tclk)=@VMID@ rise=5
meas tran @TAG@_r1 when v(rclk)=@VMID@ rise=3
meas tran @TAG@_r2 when v(rclk)=@VMID@ rise=11
let @TAG@_ft_lo = 2/(@TAG@_t5 - @TAG@_t3)
let @TAG@_lo_step = (@TAG@_t5 - @TAG@_t4)/(@TAG@_t4 - @TAG@_t3)
let @TAG@_fr = 8/(@TAG@_r2 - @TAG@_r1)
echo "ring_lo @TAG@ @TEMP@ @VDD@ $&@TAG@_ft_lo $&@TAG@_fr $&@TAG@_lo_step"
alter vrg dc=@VDD@
tran @STEP_HI@ @STOP_HI@
meas tran @TAG@_h3 when v(tclk)=@VMID@ rise=3
meas tran @TAG@_h4 when v(tclk)=@VMID@ rise=4
meas tran @TAG@_h5 when v(tclk)=@VMID@ rise=5
let @TAG@_ft_hi = 2/(@TAG@_h5 - @TAG@_h3)
let @TAG@_hi_step = (@TAG@_h5 - @TAG@_h4)/(@TAG@_h4 - @TAG@_h3)
echo "ring_hi @TAG@ @TEMP@ @VDD@ $&@TAG@_ft_hi $&@TAG@_hi_step"
