* tmc: temperature ring frequency in both ranges at 27 C and 1.2 V, one mismatch draw a sample
* The temperature path of pt_analog in transistors (pt_bias, pt_mirror, pt_tring, its pt_buf),
* wired as spice/pt_analog.spice wires it; the reference ring, which no mismatch row reads, is
* left out to keep 30 samples short. RANGE and EN behind 2 kohm with 200 ps edges; TCLK loaded
* by its counter's clock net (20 fF). Low range from the EN edge at 0.1 us, measured over four
* periods from 0.5 us; EN falls and RANGE rises at 0.9 us; after 1.5 us of mirror settling EN
* rises at 2.4 us, and the high range is measured over eight periods from 2.7 us.
.include spice/pt_tring.spice
vdd  vdd 0 {vdd}
vmid mid 0 {vdd/2}
ven  en_s 0 pwl(0 0 0.1u 0 0.1002u {vdd} 0.9u {vdd} 0.9002u 0 2.4u 0 2.4002u {vdd})
ren  en_s en 2k
vrg  rg_s 0 pwl(0 0 0.9u 0 0.9002u {vdd})
rrg  rg_s rg 2k
xbias vdd 0 vx vbn pt_bias
xmir  vdd 0 rg vbp vbn pt_mirror
xtr   vdd 0 vbp vbn en tosc pt_tring
xbt   vdd 0 tosc tclk pt_buf
xct  tclk 0 cparasitic c=20f
.control
save v(tclk) v(mid)
tran 0.1n 3.2u
meas tran tl1 when v(tclk)=v(mid) rise=1 td=0.5u
meas tran tl5 when v(tclk)=v(mid) rise=5 td=0.5u
meas tran th1 when v(tclk)=v(mid) rise=1 td=2.7u
meas tran th9 when v(tclk)=v(mid) rise=9 td=2.7u
let ft_lo = 4/(tl5-tl1)/1e6
let ft_hi = 8/(th9-th1)/1e6
echo "ft_lo_mhz = $&ft_lo"
echo "ft_hi_mhz = $&ft_hi"
.endc
.end
