* ---- ring point @TAG@: @TEMP@ C, @VDD@ V ----
option temp=@TEMP@
alter vdd dc=@VDD@
alter vsel dc=0
tran @STEP_LO@ @STOP_LO@
meas tran @TAG@_t1 when v(tclk)=@VMID@ rise=2
meas tran @TAG@_t2 when v(tclk)=@VMID@ rise=4
meas tran @TAG@_r1 when v(rclk)=@VMID@ rise=3
meas tran @TAG@_r2 when v(rclk)=@VMID@ rise=11
let @TAG@_ft_lo = 2/(@TAG@_t2 - @TAG@_t1)
let @TAG@_fr = 8/(@TAG@_r2 - @TAG@_r1)
alter vsel dc=1
tran @STEP_HI@ @STOP_HI@
meas tran @TAG@_h1 when v(tclk)=@VMID@ rise=2
meas tran @TAG@_h2 when v(tclk)=@VMID@ rise=4
let @TAG@_ft_hi = 2/(@TAG@_h2 - @TAG@_h1)
echo "ring @TAG@ @TEMP@ @VDD@ $&@TAG@_ft_lo $&@TAG@_ft_hi $&@TAG@_fr"
