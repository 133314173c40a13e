* input_fb_tt: block bench of lna_input + lna_feedback at tt (stand-ins for coil, tank, bias)
* Figures per band (1.85 / 2.45 GHz) and trim code t1t0 = 00 01 10 11 (nominal 01):
*   s11_db (centre), s11_worst_db (worst within +-50 MHz), gain_db (v_avail -> tank, = gm1 ZL when
*   matched), zl_ohm (|v(tank)/v(g1)|/gm1), nf_db (at tank, source referred to 290 K), DC currents.
* Ideal stand-ins (bench only): coil 4.3 nH with Rs/Rp for Q = 8 at both centres (architecture:
* coil), Rq ideal tank-vdd, ideal tank C tuned per band at code 01 so ZL's phase is zero at the
* centre, 50 fF for the output follower's gate, i_g1 / i_fb ideal from vdd, vcas 1.35 V via 10 kohm.
* Port: EMF 2 V ac behind 50 ohm, so v_avail = 1 and gamma = v(rfin) - 1.
* Noise: the 50 ohm source sits at the circuit's 27 C (300.15 K); F is referred to 290 K by
*   F = 1 + (Ni - 4k*300.15*50) / (4k*290*50), Ni = input-referred (EMF) noise density^2.
* gain_peak_error_pct: where v(tank)/v_avail peaks against the centre (code 01, before the last retune).
* run: mkdir -p build/blocks && cd build/blocks && ngspice -b ../../benches/blocks/input_fb_tt.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../design/lna_input.spice
.include ../../design/lna_feedback.spice
.temp 27
.option savecurrents=0
.param vdd=1.8 band=0 t0=1 t1=0 rq=560 ct=1.55p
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
Vc vc0 0 1.35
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
set noaskquit
* ftune: the stand-in tank resonates at ftune x centre (1 = centred; 0.98 = 2 % low, see
* notes/lna_feedback-s11-tank-offset.md)
set ftune=1
let k=1.380649e-23
foreach band 0 1
  alterparam band=$band
  if $band = 0
    set f0=1.85e9
    set flo=1.80e9
    set fhi=1.90e9
    set ctv=1.55e-12
  else
    set f0=2.45e9
    set flo=2.40e9
    set fhi=2.50e9
    set ctv=0.82e-12
  end
  * tune the stand-in tank capacitor at code 01: ZL phase zero at the centre
  alterparam t0=1
  alterparam t1=0
  foreach it 1 2 3
    alterparam ct=$ctv
    reset
    ac lin 241 1.5e9 2.9e9
    let ph=ph(-v(tank)/v(g1))
    meas ac fz when ph=0
    meas ac fpk max_at vdb(tank) from=1.5e9 to=2.9e9
    let cadd=1/((2*3.14159265*fz)^2*4.3e-9) - $ctv - 50e-15
    let ctn=1/((2*3.14159265*$f0*$ftune)^2*4.3e-9) - cadd - 50e-15
    set ctv=$&ctn
  end
  let fpk_err=(fpk/$f0 - 1)*100
  echo "gain_peak_error_pct_b$band = $&fpk_err"
  let ctank_pf=ctn*1e12
  let cblocks_ff=cadd*1e15
  echo "ctank_pf_b$band = $&ctank_pf"
  echo "cblocks_on_tank_ff_b$band = $&cblocks_ff"
  foreach code 0 1 2 3
    if $code = 0
      alterparam t0=0
      alterparam t1=0
      set cs=c00
    end
    if $code = 1
      alterparam t0=1
      alterparam t1=0
      set cs=c01
    end
    if $code = 2
      alterparam t0=0
      alterparam t1=1
      set cs=c10
    end
    if $code = 3
      alterparam t0=1
      alterparam t1=1
      set cs=c11
    end
    reset
    op
    let gm1_ms=@m.xin.xm1.msky130_fd_pr__nfet_01v8[gm]*1e3
    let gmfb_ms=@m.xfb.xmfb.msky130_fd_pr__nfet_01v8[gm]*1e3
    let i_m1_ma=@m.xin.xm1.msky130_fd_pr__nfet_01v8[id]*1e3
    let i_mfb_ma=@m.xfb.xmfb.msky130_fd_pr__nfet_01v8[id]*1e3
    let i_vdd_ma=-i(vdd)*1e3
    let vds_m1=v(xin.d1)
    let vdsat_m1=@m.xin.xm1.msky130_fd_pr__nfet_01v8[vdsat]
    let v_g1=v(g1)
    let v_tank=v(tank)
    let v_sfb=v(xfb.sfb)
    let gm1v=@m.xin.xm1.msky130_fd_pr__nfet_01v8[gm]
    set gm1s=$&gm1v
    if $code = 1
      echo "gm1_ms_b$band = $&gm1_ms"
      echo "i_m1_ma_b$band = $&i_m1_ma"
      echo "vds_m1_v_b$band = $&vds_m1"
      echo "vdsat_m1_v_b$band = $&vdsat_m1"
      echo "v_g1_v_b$band = $&v_g1"
      echo "v_tank_v_b$band = $&v_tank"
    end
    echo "i_mfb_ma_b{$band}_$cs = $&i_mfb_ma"
    echo "gmfb_ms_b{$band}_$cs = $&gmfb_ms"
    echo "v_sfb_v_b{$band}_$cs = $&v_sfb"
    echo "i_vdd_ma_b{$band}_$cs = $&i_vdd_ma"
    ac lin 21 $flo $fhi
    let gam=v(rfin)-1
    let s11=db(gam)
    let zin=50*v(rfin)/(2-v(rfin))
    let s11c=s11[10]
    let s11w=vecmax(s11)
    let gdb=db(v(tank)[10])
    let zl=mag(v(tank)[10]/v(g1)[10])/$gm1s
    let zr=real(zin[10])
    let zi=imag(zin[10])
    echo "s11_db_b{$band}_$cs = $&s11c"
    echo "s11_worst_db_b{$band}_$cs = $&s11w"
    echo "zin_re_ohm_b{$band}_$cs = $&zr"
    echo "zin_im_ohm_b{$band}_$cs = $&zi"
    echo "gain_db_b{$band}_$cs = $&gdb"
    echo "zl_ohm_b{$band}_$cs = $&zl"
    noise v(tank) Vs lin 1 $f0 $f0 1
    let ni=inoise_spectrum^2
    let h2=(onoise_spectrum/inoise_spectrum)^2
    let n290=4*k*290*50
    let fn=1+(ni-4*k*300.15*50)/n290
    let nfdb=10*log10(fn)
    let src_chk=onoise_rsrc^2/h2/(4*k*300.15*50)
    let sh_m1=onoise.m.xin.xm1.msky130_fd_pr__nfet_01v8^2/h2/n290
    let sh_m2=onoise.m.xin.xm2.msky130_fd_pr__nfet_01v8^2/h2/n290
    let sh_rep_rb=(onoise.m.xin.xmrep.msky130_fd_pr__nfet_01v8^2+onoise_r.xin.xrb.rbody^2+onoise_r.xin.xrb.rhead^2)/h2/n290
    let sh_rf=(onoise_r.xfb.xrf.rbody^2+onoise_r.xfb.xrf.rhead^2)/h2/n290
    let sh_mfb=onoise.m.xfb.xmfb.msky130_fd_pr__nfet_01v8^2/h2/n290
    let sh_sinks=(onoise.m.xfb.xmref.msky130_fd_pr__nfet_01v8^2+onoise.m.xfb.xmb0.msky130_fd_pr__nfet_01v8^2+onoise.m.xfb.xmb1.msky130_fd_pr__nfet_01v8^2+onoise.m.xfb.xmt0.msky130_fd_pr__nfet_01v8^2+onoise.m.xfb.xmt1a.msky130_fd_pr__nfet_01v8^2+onoise.m.xfb.xmt1b.msky130_fd_pr__nfet_01v8^2+onoise.m.xfb.xmsb0.msky130_fd_pr__nfet_01v8^2+onoise.m.xfb.xmsb1.msky130_fd_pr__nfet_01v8^2+onoise.m.xfb.xmst0.msky130_fd_pr__nfet_01v8^2+onoise.m.xfb.xmst1a.msky130_fd_pr__nfet_01v8^2+onoise.m.xfb.xmst1b.msky130_fd_pr__nfet_01v8^2+onoise.m.xfb.xmsref.msky130_fd_pr__nfet_01v8^2)/h2/n290
    let sh_tank=(onoise_rq^2+onoise_rsc^2+onoise_rpc^2)/h2/n290
    echo "nf_db_b{$band}_$cs = $&nfdb"
    echo "src_noise_check_b{$band}_$cs = $&src_chk"
    if $code = 1
      echo "f1_m1_b$band = $&sh_m1"
      echo "f1_m2_b$band = $&sh_m2"
      echo "f1_rep_rb_b$band = $&sh_rep_rb"
      echo "f1_rf_b$band = $&sh_rf"
      echo "f1_mfb_b$band = $&sh_mfb"
      echo "f1_sinks_b$band = $&sh_sinks"
      echo "f1_tank_bench_b$band = $&sh_tank"
    end
  end
end
.endc
.end
