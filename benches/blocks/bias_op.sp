* lna_bias bench 1: operating point over temperature and supply, outputs loaded as the consumers load them
* run: mkdir -p build/blocks && cd build/blocks && ngspice -b ../../benches/blocks/bias_op.sp
* other corners: sed 's/combined\/sky130.lib.spice tt$/combined\/sky130.lib.spice ss/' the deck into the run folder
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../design/lna_bias.spice
.option gmin=1e-15
Vdd vdd 0 1.8
Vpd pd 0 0
Vpdb pd_b 0 1.8
XB ig1 ifb iout vcas ibias pd pd_b vdd 0 lna_bias
* i_g1 into the input stage's replica diode: one input finger, diode-connected
Vmg1 ig1 ig1r 0
XREP ig1r ig1r 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116
* i_fb into the feedback block's reference diode (50 uA unit, node ~0.85 V)
Vmfb ifb ifbr 0
XDFB ifbr ifbr 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116
* i_out into the output stage's reference diode (100 uA, node ~0.85 V)
Vmout iout ioutr 0
XDOUT ioutr ioutr 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0.058 nrs=0.058
* ibias into an ideal vdd/2
Vhalf ibias 0 0.9
.nodeset v(xb.nb)=0.95 v(xb.vpb)=0.45 v(xb.y)=1.2 v(xb.su)=0 v(xb.nx)=0.5 v(xb.ns)=0.15 v(xb.vcnd)=0.7 v(xb.vcn)=1.5
.control
set num_threads=1
foreach t -40 27 105
  foreach v 1.62 1.8 1.98
    option temp=$t
    alter vdd dc=$v
    alter vpdb dc=$v
    let vh = $v/2
    alter vhalf dc=vh
    op
    let i_g1 = i(vmg1)*1e6
    let i_fb = i(vmfb)*1e6
    let i_out = i(vmout)*1e6
    let ibias = i(vhalf)*1e6
    let idd = -i(vdd)*1e6
    let ibias_core = idd - i_g1 - i_fb - i_out - ibias
    let gm_rep = @m.xrep.msky130_fd_pr__nfet_01v8[gm]*1e3
    let vnb = v(xb.nb)
    let vcasv = v(vcas)
    echo "T=$t vdd=$v: i_g1_ua = $&i_g1 i_fb_ua = $&i_fb i_out_ua = $&i_out ibias_ua = $&ibias vcas = $&vcasv idd_ua = $&idd gm_rep_ms = $&gm_rep"
    echo "      nb = $&vnb vpb = $&v(xb.vpb) y = $&v(xb.y) vcn = $&v(xb.vcn) nx = $&v(xb.nx) ns = $&v(xb.ns) su = $&v(xb.su) v_g1rep = $&v(ig1r)"
  end
end
.endc
.end
