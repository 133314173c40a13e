* output_iip3: lna_output two-tone IIP3 at Mo's gate (ideal gate drive: the follower alone), into
* 1 kohm || 200 fF through an ideal 100 pF DC block. Tones fc -/+ 25 MHz, each pin_dbm referred to
* 50 ohm (P = Vpk^2/(2*50)). Transient from the operating point, 1 us of settling, then 320 ns
* (8 common 40 ns periods) on a uniform 5 ps grid (linearize), rectangular window: the tone and
* IM3 amplitudes are single DFT bins (mean of v*exp(-j w t) over the window), so tones sit on bins.
* IIP3 = pin + (A1 - A3)/2 in dB, worse of the two IM3 products.
* Run: mkdir -p build/blocks && cd build/blocks && ngspice -b ../../benches/blocks/output_iip3.sp
* (band 1: sed 's/fc=1.85e9/fc=2.45e9/')
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../design/lna_output.spice
.temp 27
.param vsup=1.8 fc=1.85e9 pin_dbm=-10
.param vpk={sqrt(2*50*1e-3*pow(10,pin_dbm/10))}
.option reltol=1e-5 abstol=1e-13 vntol=1e-8
Vdd vdd 0 {vsup}
V1 ga g1 dc {vsup} sin({vsup} {vpk} {fc-25e6})
V2 g1 0 dc 0 sin(0 {vpk} {fc+25e6})
Xout ga out i_out vdd 0 lna_output
Iout vdd i_out 100u
Cdc out ld 100p
Rl ld 0 1k
Cl ld 0 200f
.control
set num_threads=1
foreach pdbm -15 -10 -5
alterparam pin_dbm=$pdbm
reset
let fcv=@v1[sin]
tran 5p 1.32u 1u 2.5p
linearize v(ld) v(ga)
let n=length(time)-1
let tt=time[0,n-1]
let vv=v(ld)[0,n-1]
let vg=v(ga)[0,n-1]
let f1=@v1[sin][2]
let f2=@v2[sin][2]
let a1=2*sqrt(mean(vv*cos(2*pi*f1*tt))^2+mean(vv*sin(2*pi*f1*tt))^2)
let a2=2*sqrt(mean(vv*cos(2*pi*f2*tt))^2+mean(vv*sin(2*pi*f2*tt))^2)
let a3l=2*sqrt(mean(vv*cos(2*pi*(2*f1-f2)*tt))^2+mean(vv*sin(2*pi*(2*f1-f2)*tt))^2)
let a3h=2*sqrt(mean(vv*cos(2*pi*(2*f2-f1)*tt))^2+mean(vv*sin(2*pi*(2*f2-f1)*tt))^2)
let ag=2*sqrt(mean(vg*cos(2*pi*f1*tt))^2+mean(vg*sin(2*pi*f1*tt))^2)
let pin=10*log10(ag^2/(2*50)/1e-3)
let iip3l=pin+(db(a1)-db(a3l))/2
let iip3h=pin+(db(a2)-db(a3h))/2
let iip3=min(iip3l,iip3h)
let gain=db(a1/ag)
let fcp=(f1+f2)/2
echo "output_fc_hz = $&fcp"
echo "output_pin_dbm = $&pin"
echo "output_tone_gain_db = $&gain"
let im3l=db(a3l/a1)
echo "output_im3_low_dbc = $&im3l"
echo "output_iip3_low_dbm = $&iip3l"
echo "output_iip3_high_dbm = $&iip3h"
echo "output_iip3_dbm = $&iip3"
end
.endc
.end
