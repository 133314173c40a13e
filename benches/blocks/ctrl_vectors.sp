* lna_ctrl bench 3: all 16 input vectors (k: band = bit0, trim0 = bit1, trim1 = bit2, pd = bit3),
* 4 ns each, then vectors 0 and 8 again (pd edges that move sw); levels at the end of each slot (within 10 % of a rail),
* delays from the band and pd edges to sw with 0.5 pF on sw and 20 fF on each en_* output
* run: mkdir -p build/blocks && cd build/blocks && ngspice -b ../../benches/blocks/ctrl_vectors.sp
* other corners: sed the .lib corner, .param vsup= and .temp lines into the run folder
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../design/lna_ctrl.spice
.param vsup=1.8
.temp 27
Vdd vdd 0 {vsup}
Vband band 0 pwl(0n {0} 4n {0} 4.05n {vsup} 8n {vsup} 8.05n {0} 12n {0} 12.05n {vsup} 16n {vsup} 16.05n {0} 20n {0} 20.05n {vsup} 24n {vsup} 24.05n {0} 28n {0} 28.05n {vsup} 32n {vsup} 32.05n {0} 36n {0} 36.05n {vsup} 40n {vsup} 40.05n {0} 44n {0} 44.05n {vsup} 48n {vsup} 48.05n {0} 52n {0} 52.05n {vsup} 56n {vsup} 56.05n {0} 60n {0} 60.05n {vsup} 64n {vsup} 64.05n {0} 68n {0} 68.05n {0} 72n {0})
Vtrim0 trim0 0 pwl(0n {0} 4n {0} 4.05n {0} 8n {0} 8.05n {vsup} 12n {vsup} 12.05n {vsup} 16n {vsup} 16.05n {0} 20n {0} 20.05n {0} 24n {0} 24.05n {vsup} 28n {vsup} 28.05n {vsup} 32n {vsup} 32.05n {0} 36n {0} 36.05n {0} 40n {0} 40.05n {vsup} 44n {vsup} 44.05n {vsup} 48n {vsup} 48.05n {0} 52n {0} 52.05n {0} 56n {0} 56.05n {vsup} 60n {vsup} 60.05n {vsup} 64n {vsup} 64.05n {0} 68n {0} 68.05n {0} 72n {0})
Vtrim1 trim1 0 pwl(0n {0} 4n {0} 4.05n {0} 8n {0} 8.05n {0} 12n {0} 12.05n {0} 16n {0} 16.05n {vsup} 20n {vsup} 20.05n {vsup} 24n {vsup} 24.05n {vsup} 28n {vsup} 28.05n {vsup} 32n {vsup} 32.05n {0} 36n {0} 36.05n {0} 40n {0} 40.05n {0} 44n {0} 44.05n {0} 48n {0} 48.05n {vsup} 52n {vsup} 52.05n {vsup} 56n {vsup} 56.05n {vsup} 60n {vsup} 60.05n {vsup} 64n {vsup} 64.05n {0} 68n {0} 68.05n {0} 72n {0})
Vpd pd 0 pwl(0n {0} 4n {0} 4.05n {0} 8n {0} 8.05n {0} 12n {0} 12.05n {0} 16n {0} 16.05n {0} 20n {0} 20.05n {0} 24n {0} 24.05n {0} 28n {0} 28.05n {0} 32n {0} 32.05n {vsup} 36n {vsup} 36.05n {vsup} 40n {vsup} 40.05n {vsup} 44n {vsup} 44.05n {vsup} 48n {vsup} 48.05n {vsup} 52n {vsup} 52.05n {vsup} 56n {vsup} 56.05n {vsup} 60n {vsup} 60.05n {vsup} 64n {vsup} 64.05n {0} 68n {0} 68.05n {vsup} 72n {vsup})
XC band trim0 trim1 pd sw en_b0 en_b1 en_t0 en_t1 pd_b vdd 0 lna_ctrl
* the band switch gate (a few hundred um of nfet) and the series enable switches
Csw sw 0 0.5p
Cen_b0 en_b0 0 20f
Cen_b1 en_b1 0 20f
Cen_t0 en_t0 0 20f
Cen_t1 en_t1 0 20f
Cpd_b pd_b 0 20f
.control
set num_threads=1
tran 5p 72n
let errors = 0
let vs = v(vdd)[0]
meas tran sw_0 find v(sw) at=3.8n
let x = sw_0/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 0 output sw"
end
meas tran en_b0_0 find v(en_b0) at=3.8n
let x = en_b0_0/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 0 output en_b0"
end
meas tran en_b1_0 find v(en_b1) at=3.8n
let x = en_b1_0/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 0 output en_b1"
end
meas tran en_t0_0 find v(en_t0) at=3.8n
let x = en_t0_0/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 0 output en_t0"
end
meas tran en_t1_0 find v(en_t1) at=3.8n
let x = en_t1_0/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 0 output en_t1"
end
meas tran pd_b_0 find v(pd_b) at=3.8n
let x = pd_b_0/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 0 output pd_b"
end
echo "vector 0 (band=0 trim0=0 trim1=0 pd=0): sw = $&sw_0 en_b0 = $&en_b0_0 en_b1 = $&en_b1_0 en_t0 = $&en_t0_0 en_t1 = $&en_t1_0 pd_b = $&pd_b_0"
meas tran sw_1 find v(sw) at=7.8n
let x = sw_1/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 1 output sw"
end
meas tran en_b0_1 find v(en_b0) at=7.8n
let x = en_b0_1/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 1 output en_b0"
end
meas tran en_b1_1 find v(en_b1) at=7.8n
let x = en_b1_1/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 1 output en_b1"
end
meas tran en_t0_1 find v(en_t0) at=7.8n
let x = en_t0_1/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 1 output en_t0"
end
meas tran en_t1_1 find v(en_t1) at=7.8n
let x = en_t1_1/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 1 output en_t1"
end
meas tran pd_b_1 find v(pd_b) at=7.8n
let x = pd_b_1/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 1 output pd_b"
end
echo "vector 1 (band=1 trim0=0 trim1=0 pd=0): sw = $&sw_1 en_b0 = $&en_b0_1 en_b1 = $&en_b1_1 en_t0 = $&en_t0_1 en_t1 = $&en_t1_1 pd_b = $&pd_b_1"
meas tran sw_2 find v(sw) at=11.8n
let x = sw_2/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 2 output sw"
end
meas tran en_b0_2 find v(en_b0) at=11.8n
let x = en_b0_2/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 2 output en_b0"
end
meas tran en_b1_2 find v(en_b1) at=11.8n
let x = en_b1_2/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 2 output en_b1"
end
meas tran en_t0_2 find v(en_t0) at=11.8n
let x = en_t0_2/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 2 output en_t0"
end
meas tran en_t1_2 find v(en_t1) at=11.8n
let x = en_t1_2/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 2 output en_t1"
end
meas tran pd_b_2 find v(pd_b) at=11.8n
let x = pd_b_2/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 2 output pd_b"
end
echo "vector 2 (band=0 trim0=1 trim1=0 pd=0): sw = $&sw_2 en_b0 = $&en_b0_2 en_b1 = $&en_b1_2 en_t0 = $&en_t0_2 en_t1 = $&en_t1_2 pd_b = $&pd_b_2"
meas tran sw_3 find v(sw) at=15.8n
let x = sw_3/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 3 output sw"
end
meas tran en_b0_3 find v(en_b0) at=15.8n
let x = en_b0_3/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 3 output en_b0"
end
meas tran en_b1_3 find v(en_b1) at=15.8n
let x = en_b1_3/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 3 output en_b1"
end
meas tran en_t0_3 find v(en_t0) at=15.8n
let x = en_t0_3/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 3 output en_t0"
end
meas tran en_t1_3 find v(en_t1) at=15.8n
let x = en_t1_3/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 3 output en_t1"
end
meas tran pd_b_3 find v(pd_b) at=15.8n
let x = pd_b_3/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 3 output pd_b"
end
echo "vector 3 (band=1 trim0=1 trim1=0 pd=0): sw = $&sw_3 en_b0 = $&en_b0_3 en_b1 = $&en_b1_3 en_t0 = $&en_t0_3 en_t1 = $&en_t1_3 pd_b = $&pd_b_3"
meas tran sw_4 find v(sw) at=19.8n
let x = sw_4/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 4 output sw"
end
meas tran en_b0_4 find v(en_b0) at=19.8n
let x = en_b0_4/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 4 output en_b0"
end
meas tran en_b1_4 find v(en_b1) at=19.8n
let x = en_b1_4/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 4 output en_b1"
end
meas tran en_t0_4 find v(en_t0) at=19.8n
let x = en_t0_4/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 4 output en_t0"
end
meas tran en_t1_4 find v(en_t1) at=19.8n
let x = en_t1_4/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 4 output en_t1"
end
meas tran pd_b_4 find v(pd_b) at=19.8n
let x = pd_b_4/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 4 output pd_b"
end
echo "vector 4 (band=0 trim0=0 trim1=1 pd=0): sw = $&sw_4 en_b0 = $&en_b0_4 en_b1 = $&en_b1_4 en_t0 = $&en_t0_4 en_t1 = $&en_t1_4 pd_b = $&pd_b_4"
meas tran sw_5 find v(sw) at=23.8n
let x = sw_5/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 5 output sw"
end
meas tran en_b0_5 find v(en_b0) at=23.8n
let x = en_b0_5/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 5 output en_b0"
end
meas tran en_b1_5 find v(en_b1) at=23.8n
let x = en_b1_5/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 5 output en_b1"
end
meas tran en_t0_5 find v(en_t0) at=23.8n
let x = en_t0_5/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 5 output en_t0"
end
meas tran en_t1_5 find v(en_t1) at=23.8n
let x = en_t1_5/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 5 output en_t1"
end
meas tran pd_b_5 find v(pd_b) at=23.8n
let x = pd_b_5/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 5 output pd_b"
end
echo "vector 5 (band=1 trim0=0 trim1=1 pd=0): sw = $&sw_5 en_b0 = $&en_b0_5 en_b1 = $&en_b1_5 en_t0 = $&en_t0_5 en_t1 = $&en_t1_5 pd_b = $&pd_b_5"
meas tran sw_6 find v(sw) at=27.8n
let x = sw_6/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 6 output sw"
end
meas tran en_b0_6 find v(en_b0) at=27.8n
let x = en_b0_6/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 6 output en_b0"
end
meas tran en_b1_6 find v(en_b1) at=27.8n
let x = en_b1_6/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 6 output en_b1"
end
meas tran en_t0_6 find v(en_t0) at=27.8n
let x = en_t0_6/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 6 output en_t0"
end
meas tran en_t1_6 find v(en_t1) at=27.8n
let x = en_t1_6/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 6 output en_t1"
end
meas tran pd_b_6 find v(pd_b) at=27.8n
let x = pd_b_6/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 6 output pd_b"
end
echo "vector 6 (band=0 trim0=1 trim1=1 pd=0): sw = $&sw_6 en_b0 = $&en_b0_6 en_b1 = $&en_b1_6 en_t0 = $&en_t0_6 en_t1 = $&en_t1_6 pd_b = $&pd_b_6"
meas tran sw_7 find v(sw) at=31.8n
let x = sw_7/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 7 output sw"
end
meas tran en_b0_7 find v(en_b0) at=31.8n
let x = en_b0_7/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 7 output en_b0"
end
meas tran en_b1_7 find v(en_b1) at=31.8n
let x = en_b1_7/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 7 output en_b1"
end
meas tran en_t0_7 find v(en_t0) at=31.8n
let x = en_t0_7/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 7 output en_t0"
end
meas tran en_t1_7 find v(en_t1) at=31.8n
let x = en_t1_7/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 7 output en_t1"
end
meas tran pd_b_7 find v(pd_b) at=31.8n
let x = pd_b_7/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 7 output pd_b"
end
echo "vector 7 (band=1 trim0=1 trim1=1 pd=0): sw = $&sw_7 en_b0 = $&en_b0_7 en_b1 = $&en_b1_7 en_t0 = $&en_t0_7 en_t1 = $&en_t1_7 pd_b = $&pd_b_7"
meas tran sw_8 find v(sw) at=35.8n
let x = sw_8/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 8 output sw"
end
meas tran en_b0_8 find v(en_b0) at=35.8n
let x = en_b0_8/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 8 output en_b0"
end
meas tran en_b1_8 find v(en_b1) at=35.8n
let x = en_b1_8/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 8 output en_b1"
end
meas tran en_t0_8 find v(en_t0) at=35.8n
let x = en_t0_8/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 8 output en_t0"
end
meas tran en_t1_8 find v(en_t1) at=35.8n
let x = en_t1_8/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 8 output en_t1"
end
meas tran pd_b_8 find v(pd_b) at=35.8n
let x = pd_b_8/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 8 output pd_b"
end
echo "vector 8 (band=0 trim0=0 trim1=0 pd=1): sw = $&sw_8 en_b0 = $&en_b0_8 en_b1 = $&en_b1_8 en_t0 = $&en_t0_8 en_t1 = $&en_t1_8 pd_b = $&pd_b_8"
meas tran sw_9 find v(sw) at=39.8n
let x = sw_9/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 9 output sw"
end
meas tran en_b0_9 find v(en_b0) at=39.8n
let x = en_b0_9/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 9 output en_b0"
end
meas tran en_b1_9 find v(en_b1) at=39.8n
let x = en_b1_9/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 9 output en_b1"
end
meas tran en_t0_9 find v(en_t0) at=39.8n
let x = en_t0_9/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 9 output en_t0"
end
meas tran en_t1_9 find v(en_t1) at=39.8n
let x = en_t1_9/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 9 output en_t1"
end
meas tran pd_b_9 find v(pd_b) at=39.8n
let x = pd_b_9/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 9 output pd_b"
end
echo "vector 9 (band=1 trim0=0 trim1=0 pd=1): sw = $&sw_9 en_b0 = $&en_b0_9 en_b1 = $&en_b1_9 en_t0 = $&en_t0_9 en_t1 = $&en_t1_9 pd_b = $&pd_b_9"
meas tran sw_10 find v(sw) at=43.8n
let x = sw_10/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 10 output sw"
end
meas tran en_b0_10 find v(en_b0) at=43.8n
let x = en_b0_10/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 10 output en_b0"
end
meas tran en_b1_10 find v(en_b1) at=43.8n
let x = en_b1_10/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 10 output en_b1"
end
meas tran en_t0_10 find v(en_t0) at=43.8n
let x = en_t0_10/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 10 output en_t0"
end
meas tran en_t1_10 find v(en_t1) at=43.8n
let x = en_t1_10/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 10 output en_t1"
end
meas tran pd_b_10 find v(pd_b) at=43.8n
let x = pd_b_10/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 10 output pd_b"
end
echo "vector 10 (band=0 trim0=1 trim1=0 pd=1): sw = $&sw_10 en_b0 = $&en_b0_10 en_b1 = $&en_b1_10 en_t0 = $&en_t0_10 en_t1 = $&en_t1_10 pd_b = $&pd_b_10"
meas tran sw_11 find v(sw) at=47.8n
let x = sw_11/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 11 output sw"
end
meas tran en_b0_11 find v(en_b0) at=47.8n
let x = en_b0_11/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 11 output en_b0"
end
meas tran en_b1_11 find v(en_b1) at=47.8n
let x = en_b1_11/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 11 output en_b1"
end
meas tran en_t0_11 find v(en_t0) at=47.8n
let x = en_t0_11/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 11 output en_t0"
end
meas tran en_t1_11 find v(en_t1) at=47.8n
let x = en_t1_11/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 11 output en_t1"
end
meas tran pd_b_11 find v(pd_b) at=47.8n
let x = pd_b_11/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 11 output pd_b"
end
echo "vector 11 (band=1 trim0=1 trim1=0 pd=1): sw = $&sw_11 en_b0 = $&en_b0_11 en_b1 = $&en_b1_11 en_t0 = $&en_t0_11 en_t1 = $&en_t1_11 pd_b = $&pd_b_11"
meas tran sw_12 find v(sw) at=51.8n
let x = sw_12/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 12 output sw"
end
meas tran en_b0_12 find v(en_b0) at=51.8n
let x = en_b0_12/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 12 output en_b0"
end
meas tran en_b1_12 find v(en_b1) at=51.8n
let x = en_b1_12/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 12 output en_b1"
end
meas tran en_t0_12 find v(en_t0) at=51.8n
let x = en_t0_12/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 12 output en_t0"
end
meas tran en_t1_12 find v(en_t1) at=51.8n
let x = en_t1_12/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 12 output en_t1"
end
meas tran pd_b_12 find v(pd_b) at=51.8n
let x = pd_b_12/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 12 output pd_b"
end
echo "vector 12 (band=0 trim0=0 trim1=1 pd=1): sw = $&sw_12 en_b0 = $&en_b0_12 en_b1 = $&en_b1_12 en_t0 = $&en_t0_12 en_t1 = $&en_t1_12 pd_b = $&pd_b_12"
meas tran sw_13 find v(sw) at=55.8n
let x = sw_13/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 13 output sw"
end
meas tran en_b0_13 find v(en_b0) at=55.8n
let x = en_b0_13/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 13 output en_b0"
end
meas tran en_b1_13 find v(en_b1) at=55.8n
let x = en_b1_13/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 13 output en_b1"
end
meas tran en_t0_13 find v(en_t0) at=55.8n
let x = en_t0_13/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 13 output en_t0"
end
meas tran en_t1_13 find v(en_t1) at=55.8n
let x = en_t1_13/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 13 output en_t1"
end
meas tran pd_b_13 find v(pd_b) at=55.8n
let x = pd_b_13/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 13 output pd_b"
end
echo "vector 13 (band=1 trim0=0 trim1=1 pd=1): sw = $&sw_13 en_b0 = $&en_b0_13 en_b1 = $&en_b1_13 en_t0 = $&en_t0_13 en_t1 = $&en_t1_13 pd_b = $&pd_b_13"
meas tran sw_14 find v(sw) at=59.8n
let x = sw_14/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 14 output sw"
end
meas tran en_b0_14 find v(en_b0) at=59.8n
let x = en_b0_14/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 14 output en_b0"
end
meas tran en_b1_14 find v(en_b1) at=59.8n
let x = en_b1_14/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 14 output en_b1"
end
meas tran en_t0_14 find v(en_t0) at=59.8n
let x = en_t0_14/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 14 output en_t0"
end
meas tran en_t1_14 find v(en_t1) at=59.8n
let x = en_t1_14/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 14 output en_t1"
end
meas tran pd_b_14 find v(pd_b) at=59.8n
let x = pd_b_14/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 14 output pd_b"
end
echo "vector 14 (band=0 trim0=1 trim1=1 pd=1): sw = $&sw_14 en_b0 = $&en_b0_14 en_b1 = $&en_b1_14 en_t0 = $&en_t0_14 en_t1 = $&en_t1_14 pd_b = $&pd_b_14"
meas tran sw_15 find v(sw) at=63.8n
let x = sw_15/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 15 output sw"
end
meas tran en_b0_15 find v(en_b0) at=63.8n
let x = en_b0_15/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 15 output en_b0"
end
meas tran en_b1_15 find v(en_b1) at=63.8n
let x = en_b1_15/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 15 output en_b1"
end
meas tran en_t0_15 find v(en_t0) at=63.8n
let x = en_t0_15/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 15 output en_t0"
end
meas tran en_t1_15 find v(en_t1) at=63.8n
let x = en_t1_15/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 15 output en_t1"
end
meas tran pd_b_15 find v(pd_b) at=63.8n
let x = pd_b_15/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 15 output pd_b"
end
echo "vector 15 (band=1 trim0=1 trim1=1 pd=1): sw = $&sw_15 en_b0 = $&en_b0_15 en_b1 = $&en_b1_15 en_t0 = $&en_t0_15 en_t1 = $&en_t1_15 pd_b = $&pd_b_15"
meas tran sw_16 find v(sw) at=67.8n
let x = sw_16/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 0 output sw"
end
meas tran en_b0_16 find v(en_b0) at=67.8n
let x = en_b0_16/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 0 output en_b0"
end
meas tran en_b1_16 find v(en_b1) at=67.8n
let x = en_b1_16/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 0 output en_b1"
end
meas tran en_t0_16 find v(en_t0) at=67.8n
let x = en_t0_16/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 0 output en_t0"
end
meas tran en_t1_16 find v(en_t1) at=67.8n
let x = en_t1_16/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 0 output en_t1"
end
meas tran pd_b_16 find v(pd_b) at=67.8n
let x = pd_b_16/vs
if x < 0.9
  let errors = errors + 1
  echo "level error: vector 0 output pd_b"
end
echo "vector 0 (band=0 trim0=0 trim1=0 pd=0): sw = $&sw_16 en_b0 = $&en_b0_16 en_b1 = $&en_b1_16 en_t0 = $&en_t0_16 en_t1 = $&en_t1_16 pd_b = $&pd_b_16"
meas tran sw_17 find v(sw) at=71.8n
let x = sw_17/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 8 output sw"
end
meas tran en_b0_17 find v(en_b0) at=71.8n
let x = en_b0_17/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 8 output en_b0"
end
meas tran en_b1_17 find v(en_b1) at=71.8n
let x = en_b1_17/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 8 output en_b1"
end
meas tran en_t0_17 find v(en_t0) at=71.8n
let x = en_t0_17/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 8 output en_t0"
end
meas tran en_t1_17 find v(en_t1) at=71.8n
let x = en_t1_17/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 8 output en_t1"
end
meas tran pd_b_17 find v(pd_b) at=71.8n
let x = pd_b_17/vs
if x > 0.1
  let errors = errors + 1
  echo "level error: vector 8 output pd_b"
end
echo "vector 8 (band=0 trim0=0 trim1=0 pd=1): sw = $&sw_17 en_b0 = $&en_b0_17 en_b1 = $&en_b1_17 en_t0 = $&en_t0_17 en_t1 = $&en_t1_17 pd_b = $&pd_b_17"
echo "level_errors = $&errors"
let vh = vs/2
let v10 = 0.1*vs
let v90 = 0.9*vs
meas tran tpd_band_sw_fall trig v(band) val=$&vh rise=1 targ v(sw) val=$&vh fall=1
meas tran tpd_band_sw_rise trig v(band) val=$&vh fall=1 targ v(sw) val=$&vh rise=1
meas tran tset_band_sw_fall trig v(band) val=$&vh rise=1 targ v(sw) val=$&v10 fall=1
meas tran tset_band_sw_rise trig v(band) val=$&vh fall=1 targ v(sw) val=$&v90 rise=1
meas tran tpd_pd_sw_rise trig v(pd) val=$&vh fall=1 targ v(sw) val=$&vh rise=4
meas tran tset_pd_sw_rise trig v(pd) val=$&vh fall=1 targ v(sw) val=$&v90 rise=4
meas tran tpd_pd_sw_fall trig v(pd) val=$&vh rise=2 targ v(sw) val=$&vh fall=5
meas tran t_sw_fall_10_90 trig v(sw) val=$&v90 fall=1 targ v(sw) val=$&v10 fall=1
meas tran t_sw_rise_10_90 trig v(sw) val=$&v10 rise=1 targ v(sw) val=$&v90 rise=1
meas tran idd_avg avg i(vdd) from=0 to=64n
.endc
.end
