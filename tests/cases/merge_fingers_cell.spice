* ------------------------------------------------------------------------------------------
* merge_fingers_cell.spice   reversed fingers, series pair, wiring cap
* ------------------------------------------------------------------------------------------
.subckt mcase VDD A B G
X0 A G VDD VDD sg13_lv_pmos ad=57f pd=0.68u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X1 VDD G A VDD sg13_lv_pmos ad=0 pd=0 as=43f ps=0.32u w=0.3u l=0.13u pre_layout=0
X2 B G A VDD sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X3 B G A VDD sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.26u pre_layout=0
Cw0 A VDD 1.5e-15
.ends mcase
