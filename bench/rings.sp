* rings: both rings in both ranges, each started from the EN edge (benches rings and tmc)
* pt_analog in transistors. RANGE and EN come from a pt_ctrl-like driver: PWL sources with
* 200 ps edges behind 2 kohm (an sg13g2 standard cell's output resistance), and each ring
* clock is loaded by its counter's clock net (estimated wire and flop pins, 20 fF).
* Timeline: low range, EN rises at 0.1 us, measured from 0.7 us; EN falls at 1.6 us and RANGE
* rises; after 2 us of mirror settling EN rises again at 3.6 us, high range measured from 4.1 us.
.include spice/pt_analog.spice
.include spice/pt_tring.spice
.include spice/pt_rring.spice
vdd  vdd 0 {vdd}
* half supply, the level at which edges are timed
vmid mid 0 {vdd/2}
ven  en_s 0 pwl(0 0 0.1u 0 0.1002u {vdd} 1.6u {vdd} 1.6002u 0 3.6u 0 3.6002u {vdd})
ren  en_s en 2k
vrg  rg_s 0 pwl(0 0 1.6u 0 1.6002u {vdd})
rrg  rg_s rg 2k
xdut vdd 0 rg en tclk rclk pt_analog
xct  tclk 0 cparasitic c=20f
xcr  rclk 0 cparasitic c=20f
.control
save v(tclk) v(rclk) v(mid)
tran 0.1n 5u
* low range: rising edges 1 and 3 after 0.7 us (two periods; 2.5 MHz still fits)
meas tran tl1 when v(tclk)=v(mid) rise=1 td=0.7u
meas tran tl3 when v(tclk)=v(mid) rise=3 td=0.7u
meas tran tr1 when v(rclk)=v(mid) rise=1 td=0.7u
meas tran tr9 when v(rclk)=v(mid) rise=9 td=0.7u
meas tran th1 when v(tclk)=v(mid) rise=1 td=4.1u
meas tran th9 when v(tclk)=v(mid) rise=9 td=4.1u
let ft_lo = 2/(tl3-tl1)/1e6
let ft_hi = 8/(th9-th1)/1e6
let fr = 8/(tr9-tr1)/1e6
let ratio = ft_hi/ft_lo
echo "ft_lo_mhz = $&ft_lo"
echo "ft_hi_mhz = $&ft_hi"
echo "fr_mhz = $&fr"
echo "ratio = $&ratio"
.endc
.end
