* ------------------------------------------------------------------------------------------
* host.spice   supply, clk, reset and logic bridges of the probe decks
* ------------------------------------------------------------------------------------------
.include spice/pt_analog.spice
.include spice/pt_tring.spice
.include spice/pt_rring.spice

* ---- Supply ----
vdd    vdd     0  {vdd}

* ---- Operating point ----
* 1 TOhm from every node to ground (about 1 pA, against the 3 uA starve current). With both
* rings stopped, the enable stages hold nodes that carry no current: the starved NAND's PMOS
* starving node, between its starver and an off switch, and the reference NAND's series stack
* below its EN devices, held only by leakage at slow_cold. Without the shunts the operating
* point went to NaN in every stepping method and in the transient fallback (design failure 27).
.option rshunt=1e12

* ---- Host clock and reset ----
* clk at 100 MHz, the rate the logic is timed for: rising edges at 5 ns + k x 10 ns; the host
* changes its inputs between them.
vclk   clk_s   0  pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk   clk_s   clk 50
xcclk  clk     0  cparasitic c=10f
vrst   rst_s   0  pwl(0 0 100n 0 100.2n {vdd})
rrst   rst_s   rst_n 1k
rwl    win_long 0 1k

* ---- Bridges into and out of the logic ----
* in_low = in_high = vdd/2 and 10 ps delays, so no input into the logic is ever unknown and no
* edge counts twice; an unknown output reaches the analog side as vdd/2 and fails the decode.
.model adcb adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model dacb dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
