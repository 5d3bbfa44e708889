* tsense: temperature ring sensitivity, low range, at -40, 27 and 125 C inside the deck
* sens_pct_per_k = (f(125 C) - f(-40 C)) / 165 K / f(27 C) * 100, the specification's mean slope.
* pt_analog in transistors; EN from a 2 kohm source with a 200 ps edge; RANGE held low (low
* range) behind 2 kohm; each ring clock loaded by its counter's clock net (20 fF).
.include spice/pt_analog.spice
.include spice/pt_tring.spice
.include spice/pt_rring.spice
vdd  vdd 0 {vdd}
* half supply, the level at which edges are timed
vmid mid 0 {vdd/2}
ven  en_s 0 pwl(0 0 0.1u 0 0.1002u {vdd})
ren  en_s en 2k
rrg  rg 0 2k
xdut vdd 0 rg en tclk rclk pt_analog
xct  tclk 0 cparasitic c=20f
xcr  rclk 0 cparasitic c=20f
.control
save v(tclk) v(mid)
option temp=-40
tran 0.1n 1.4u
meas tran a1 when v(tclk)=v(mid) rise=1 td=0.6u
meas tran a3 when v(tclk)=v(mid) rise=3 td=0.6u
let fm40 = 2/(a3-a1)
set fm40 = "$&fm40"
option temp=27
tran 0.1n 1.4u
meas tran b1 when v(tclk)=v(mid) rise=1 td=0.6u
meas tran b3 when v(tclk)=v(mid) rise=3 td=0.6u
let f27 = 2/(b3-b1)
set f27 = "$&f27"
option temp=125
tran 0.1n 1.4u
meas tran c1 when v(tclk)=v(mid) rise=1 td=0.6u
meas tran c3 when v(tclk)=v(mid) rise=3 td=0.6u
let f125 = 2/(c3-c1)
let sens = 100*(f125 - $fm40)/165/$f27
let fm40_mhz = $fm40/1e6
let f27_mhz = $f27/1e6
let f125_mhz = f125/1e6
echo "ft_m40_mhz = $&fm40_mhz"
echo "ft_27_mhz = $&f27_mhz"
echo "ft_125_mhz = $&f125_mhz"
echo "sens_pct_per_k = $&sens"
.endc
.end
