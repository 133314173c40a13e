* blk_ctrl: lna_ctrl at one corner. Every one of the 16 input vectors (band, trim0, trim1, pd) from
* an operating point; the deck writes each vector's output levels, as fractions of the supply, to
* ctrl_levels.txt in its run folder, and the post script (benches/post.py ctrl) judges each within
* 10 % of its rail against the decode's truth table, tests/cases/lna_ctrl_truth.csv, the table
* that the RTL bench reads. Then a transient with band and pd edges: the delays from each edge
* (50 %) to sw at 10 % / 90 %, with 0.5 pF on sw (the band switch's gate) and 20 fF on every
* other output.
* Prints the four delays; the post script prints ctrl_vectors (16) and ctrl_vector_errors (0 when
* every level of every vector is right).
* Run: signoff sim signoff/piano_tank.toml blk_ctrl --corner X --samples 0
Vdd vdd 0 {vdd}
Vband band 0 dc 0 pulse(0 {vdd} 2n 50p 50p 4n 40n)
Vtrim0 trim0 0 dc 0
Vtrim1 trim1 0 dc 0
Vpd pd 0 dc 0 pulse(0 {vdd} 10n 50p 50p 4n 40n)
XC band trim0 trim1 pd sw en_b0 en_b1 en_t0 en_t1 pd_b vdd 0 lna_ctrl
Csw sw 0 0.5p
Cen_b0 en_b0 0 20f
Cen_b1 en_b1 0 20f
Cen_t0 en_t0 0 20f
Cen_t1 en_t1 0 20f
Cpd_b pd_b 0 20f
.control
op
let vs = v(vdd)
set vsup = $&vs
* Each op is a new plot, so the loop's state lives in shell variables. Vector k holds band in
* bit 0, trim0 in bit 1, trim1 in bit 2 and pd in bit 3, the truth table's order.
echo "band,trim0,trim1,pd,sw,en_b0,en_b1,en_t0,en_t1,pd_b" > ctrl_levels.txt
set k = 0
repeat 16
  let b = $k - 2*floor($k/2)
  let t0 = floor($k/2) - 2*floor($k/4)
  let t1 = floor($k/4) - 2*floor($k/8)
  let p = floor($k/8)
  set b = $&b
  set t0 = $&t0
  set t1 = $&t1
  set p = $&p
  let vb = $b*$vsup
  let v0 = $t0*$vsup
  let v1 = $t1*$vsup
  let vp = $p*$vsup
  alter vband dc = $&vb
  alter vtrim0 dc = $&v0
  alter vtrim1 dc = $&v1
  alter vpd dc = $&vp
  op
  let l_sw = v(sw)/$vsup
  let l_b0 = v(en_b0)/$vsup
  let l_b1 = v(en_b1)/$vsup
  let l_t0 = v(en_t0)/$vsup
  let l_t1 = v(en_t1)/$vsup
  let l_pdb = v(pd_b)/$vsup
  echo "$b,$t0,$t1,$p,$&l_sw,$&l_b0,$&l_b1,$&l_t0,$&l_t1,$&l_pdb" >> ctrl_levels.txt
  let kn = $k + 1
  set k = $&kn
end
alter vband dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vpd dc = 0
tran 2p 18n
let v10 = 0.1*$vsup
let v50 = 0.5*$vsup
let v90 = 0.9*$vsup
meas tran sw_band_up_s TRIG v(band) VAL=$&v50 RISE=1 TARG v(sw) VAL=$&v10 FALL=1
meas tran sw_band_down_s TRIG v(band) VAL=$&v50 FALL=1 TARG v(sw) VAL=$&v90 RISE=1
meas tran sw_pd_up_s TRIG v(pd) VAL=$&v50 RISE=1 TARG v(sw) VAL=$&v10 FALL=2
meas tran sw_pd_down_s TRIG v(pd) VAL=$&v50 FALL=1 TARG v(sw) VAL=$&v90 RISE=2
let d1 = sw_band_up_s*1e9
let d2 = sw_band_down_s*1e9
let d3 = sw_pd_up_s*1e9
let d4 = sw_pd_down_s*1e9
echo "sw_delay_band_up_ns = $&d1"
echo "sw_delay_band_down_ns = $&d2"
echo "sw_delay_pd_up_ns = $&d3"
echo "sw_delay_pd_down_ns = $&d4"
.endc
.end
