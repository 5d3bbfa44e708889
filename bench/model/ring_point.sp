* ------------------------------------------------------------------------------------------
* ring_point.sp   one model ring point, both ranges
* ------------------------------------------------------------------------------------------
* ---- ring point @TAG@: @TEMP@ C, @VDD@ V ----
* The first laps after EN run off their steady period while the starving nodes give up the
* charge that they held with the ring stopped, so periods are taken from the third rising edge.
option temp=@TEMP@
alter vdd dc=@VDD@
alter vrg dc=0
* Each transient pauses where the guess puts the last edge that its measures need, and runs on
* to its stop only where the count of rising edges shows one still missing.
stop when time > @PAUSE_LO@
tran @STEP_LO@ @STOP_LO@
let @TAG@_n    = length(time)
let @TAG@_up_t = v(tclk) gt @VMID@
let @TAG@_up_r = v(rclk) gt @VMID@
let @TAG@_nt   = floor(mean(@TAG@_up_t[1,@TAG@_n-1] gt @TAG@_up_t[0,@TAG@_n-2])*(@TAG@_n-1) + 0.5)
let @TAG@_nr   = floor(mean(@TAG@_up_r[1,@TAG@_n-1] gt @TAG@_up_r[0,@TAG@_n-2])*(@TAG@_n-1) + 0.5)
let @TAG@_more = (@TAG@_nt lt 7) + (@TAG@_nr lt 19)
delete all
if @TAG@_more > 0
  if time[@TAG@_n-1] < @STOP_LO@
    resume
  end
end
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
* reset ends the low range's run, which a pause leaves open, and drops the options and
* alterations, so they are set again
reset
option temp=@TEMP@
alter vdd dc=@VDD@
alter vrg dc=@VDD@
stop when time > @PAUSE_HI@
tran @STEP_HI@ @STOP_HI@
let @TAG@_n    = length(time)
let @TAG@_up_t = v(tclk) gt @VMID@
let @TAG@_nt   = floor(mean(@TAG@_up_t[1,@TAG@_n-1] gt @TAG@_up_t[0,@TAG@_n-2])*(@TAG@_n-1) + 0.5)
delete all
if @TAG@_nt < 7
  if time[@TAG@_n-1] < @STOP_HI@
    resume
  end
end
meas tran @TAG@_h3 when v(tclk)=@VMID@ rise=3
meas tran @TAG@_h4 when v(tclk)=@VMID@ rise=4
meas tran @TAG@_h6 when v(tclk)=@VMID@ rise=6
meas tran @TAG@_h7 when v(tclk)=@VMID@ rise=7
let @TAG@_ft_hi = 4/(@TAG@_h7 - @TAG@_h3)
let @TAG@_hi_step = (@TAG@_h7 - @TAG@_h6)/(@TAG@_h4 - @TAG@_h3)
echo "ring_hi @TAG@ @TEMP@ @VDD@ $&@TAG@_ft_hi $&@TAG@_hi_step"
