* input_fb_vcas: vcas range of lna_input at tt (same stand-ins as input_fb_tt.sp, band 0, code 01)
* Sweeps the bias block's vcas (ideal, through 10 kohm) and prints, per value, M1's Vds and its
* margin over Vdsat, M2's margin, M1's current, gm1 and output resistance.
* run: mkdir -p build/blocks && cd build/blocks && ngspice -b ../../benches/blocks/input_fb_vcas.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../design/lna_input.spice
.include ../../design/lna_feedback.spice
.temp 27
.option savecurrents=0
.param vcas_dc=1.35 vdd=1.8 band=0 t0=1 t1=0 rq=560 ct=1.55p
.param lc=4.3n w1='2*3.14159265359*1.85e9' w2='2*3.14159265359*2.45e9'
.param rs_coil='lc*w1*w2/(8*(w1+w2))' rp_coil='8*lc*(w1+w2)'
Vdd vdd 0 {vdd}
* coil stand-in
Lc vdd cx {lc}
Rsc cx tank {rs_coil}
Rpc vdd tank {rp_coil}
* tank stand-ins: Rq, tank capacitor, output follower gate
Rq tank vdd {rq}
Ct tank 0 {ct}
Co tank 0 50f
* 50 ohm port
Vs src 0 dc 0 ac 2
Rsrc src rfin 50
* bias stand-ins
Ig1 vdd i_g1 150u
Ifb vdd i_fb 50u
Vc vc0 0 {vcas_dc}
Rc vc0 vcas 10k
* control stand-ins (full-swing CMOS)
Veb0 en_b0 0 {vdd*(1-band)}
Veb1 en_b1 0 {vdd*band}
Vet0 en_t0 0 {vdd*t0}
Vet1 en_t1 0 {vdd*t1}
Xin rfin g1 tank vcas i_g1 0 lna_input
Xfb tank g1 i_fb en_b0 en_b1 en_t0 en_t1 vdd 0 lna_feedback
.control
set num_threads=1
foreach vc 1.15 1.20 1.25 1.30 1.35 1.40 1.50 1.60 1.70 1.80
  alterparam vcas_dc=$vc
  reset
  op
  let vds1=v(xin.d1)
  let m1=vds1-@m.xin.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let m2=v(tank)-v(xin.d1)-@m.xin.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  let id1=@m.xin.xm1.msky130_fd_pr__nfet_01v8[id]*1e3
  let gm1=@m.xin.xm1.msky130_fd_pr__nfet_01v8[gm]*1e3
  let ro1=1/@m.xin.xm1.msky130_fd_pr__nfet_01v8[gds]
  echo "vcas = $vc"
  echo "vds_m1_v = $&vds1"
  echo "vds_over_vdsat_m1_v = $&m1"
  echo "vds_over_vdsat_m2_v = $&m2"
  echo "i_m1_ma = $&id1"
  echo "gm1_ms = $&gm1"
  echo "ro_m1_ohm = $&ro1"
end
.endc
.end
