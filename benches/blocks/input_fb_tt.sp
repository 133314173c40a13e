* blk_input_fb: block bench of lna_input + lna_feedback, with stand-ins for coil, tank and bias
* A bench of the configuration (no row): signoff supplies the kit's models, the corner, the cells
* and the band from `at`; run it at one corner with
*   signoff sim signoff/crossings.toml blk_input_fb --corner X --at band=0,1 --samples 0
* Figures, per trim code t1t0 = 00 01 10 11 (suffix _cXX), at the band's centre:
*   s11_db, s11_worst_db (within 50 MHz), zin_re_ohm, zin_im_ohm, gain_db (v_avail to tank,
*   gm1 ZL when matched), nf_db (at tank, the source referred to 290 K from the noise gain),
*   i_mfb_ma, gmfb_ms, headroom_v (least Vds - Vdsat of Mfb and the sinks that carry current);
*   once: gm1_ms, i_m1_ma, vds_over_vdsat_m1_v, ctank_pf (the stand-in capacitor tuned at code 01
*   so that v(tank)/v(g1m) has zero phase at the centre), cblocks_on_tank_ff (what the two blocks
*   add to the tank) and gain_peak_error_pct (where the gain to tank peaks, against the centre).
* Stand-ins (bench only): the coil (4.3 nH with Rs and Rp for Q 8 at both centres), Rq as an ideal
*   560 ohm from tank to vdd, an ideal tank capacitor, 50 fF for the output follower's gate, Rg1
*   1.5 ohm as in the top level, i_g1 = 600 uA and i_fb = 100 uA times ibias_scale (four replica
*   fingers and two reference units) (the bias block's
*   scale at the corner, 1 at tt), vcas 1.35 V through 10 kohm, full-swing enables. vdd is ideal.
.param band=0
.param fc={1.85e9 + 0.6e9*band}
.csparam fc={fc}
.param ibias_scale=1
.param t0=0 t1=0 ct=1.55p
.param lc=4.3n w1={2*3.14159265359*1.85e9} w2={2*3.14159265359*2.45e9}
.param rs_coil={lc*w1*w2/(8*(w1+w2))} rp_coil={8*lc*(w1+w2)}
Vdd vdd 0 {vdd}
* coil stand-in
Lc vdd cx {lc}
Rsc cx tank {rs_coil}
Rpc vdd tank {rp_coil}
* tank stand-ins: Rq, tank capacitor, output follower's gate
Rq tank vdd 560
Ct tank 0 {ct}
Co tank 0 50f
* 50 ohm port: EMF 2 V ac, so v_avail = 1 V and gamma = v(rfin) - 1
Vs src 0 dc 0 ac 2
Rsrc src rfin 50
* bias stand-ins
Ig1 vdd i_g1 {600u*ibias_scale}
Ifb vdd i_fb {100u*ibias_scale}
Vc vc0 0 1.35
Rc vc0 vcas 10k
* M1's gate resistance, as in the top level
Rg1 g1 g1m 1.5
* control stand-ins
Veb0 en_b0 0 {vdd*(1-band)}
Veb1 en_b1 0 {vdd*band}
Vet0 en_t0 0 {vdd*t0}
Vet1 en_t1 0 {vdd*t1}
Xin rfin g1 g1m tank vcas i_g1 0 lna_input
Xfb tank g1 i_fb en_b0 en_b1 en_t0 en_t1 vdd 0 lna_feedback
.control
set num_threads=1
option sparse
let kb = 1.380649e-23
let f0 = fc
let flo = fc - 50e6
let fhi = fc + 50e6
* tune the stand-in tank capacitor at code 01: zero phase of v(tank)/v(g1m) at the centre
alterparam t0=1
alterparam t1=0
let ctv = 1/((2*3.14159265*f0)^2*4.3e-9) - 0.2e-12
foreach it 1 2 3
  set ctset = $&ctv
  alterparam ct = $ctset
  reset
  ac lin 281 1.2e9 3.6e9
  let ph = ph(-v(tank)/v(g1m))
  meas ac fz when ph=0
  meas ac fpk max_at vdb(tank) from=1.2e9 to=3.6e9
  let cadd = 1/((2*3.14159265*fz)^2*4.3e-9) - ctv - 50e-15
  let ctv = 1/((2*3.14159265*f0)^2*4.3e-9) - cadd - 50e-15
end
let peak_err = (fpk/f0 - 1)*100
let ctank_pf = ctv*1e12
let cblocks_ff = cadd*1e15
echo "gain_peak_error_pct = $&peak_err"
echo "ctank_pf = $&ctank_pf"
echo "cblocks_on_tank_ff = $&cblocks_ff"
set ctset = $&ctv
alterparam ct = $ctset
foreach code 0 1 2 3
  if $code = 0
    alterparam t0=0
    alterparam t1=0
    set cs = c00
  end
  if $code = 1
    alterparam t0=1
    alterparam t1=0
    set cs = c01
  end
  if $code = 2
    alterparam t0=0
    alterparam t1=1
    set cs = c10
  end
  if $code = 3
    alterparam t0=1
    alterparam t1=1
    set cs = c11
  end
  reset
  op
  let gm1 = @m.xin.xm1.msky130_fd_pr__nfet_01v8[gm]
  set gm1s = $&gm1
  let i_mfb_ma = @m.xfb.xmfb.msky130_fd_pr__nfet_01v8[id]*1e3
  let gmfb_ms = @m.xfb.xmfb.msky130_fd_pr__nfet_01v8[gm]*1e3
  let headroom = @m.xfb.xmfb.msky130_fd_pr__nfet_01v8[vds] - @m.xfb.xmfb.msky130_fd_pr__nfet_01v8[vdsat]
  foreach sink xmb0 xmb1 xmt0 xmt1a xmt1b
    let id_s = @m.xfb.{$sink}.msky130_fd_pr__nfet_01v8[id]
    let m_s = @m.xfb.{$sink}.msky130_fd_pr__nfet_01v8[vds] - @m.xfb.{$sink}.msky130_fd_pr__nfet_01v8[vdsat]
    if id_s > 1e-6
      if m_s < headroom
        let headroom = m_s
      end
    end
  end
  echo "i_mfb_ma_$cs = $&i_mfb_ma"
  echo "gmfb_ms_$cs = $&gmfb_ms"
  echo "headroom_v_$cs = $&headroom"
  if $code = 1
    let gm1_ms = gm1*1e3
    let i_m1_ma = @m.xin.xm1.msky130_fd_pr__nfet_01v8[id]*1e3
    let m1_margin = v(xin.d1) - @m.xin.xm1.msky130_fd_pr__nfet_01v8[vdsat]
    echo "gm1_ms = $&gm1_ms"
    echo "i_m1_ma = $&i_m1_ma"
    echo "vds_over_vdsat_m1_v = $&m1_margin"
  end
  ac lin 21 $&flo $&fhi
  let gam = v(rfin) - 1
  let s11 = db(gam)
  let zin = 50*v(rfin)/(2 - v(rfin))
  let s11c = s11[10]
  let s11w = vecmax(s11)
  let gdb = db(v(tank)[10])
  let zr = real(zin[10])
  let zi = imag(zin[10])
  echo "s11_db_$cs = $&s11c"
  echo "s11_worst_db_$cs = $&s11w"
  echo "zin_re_ohm_$cs = $&zr"
  echo "zin_im_ohm_$cs = $&zi"
  echo "gain_db_$cs = $&gdb"
  noise v(tank) Vs lin 1 $&f0 $&f0 1
  let h2 = (onoise_spectrum/inoise_spectrum)^2
  let fn = 1 + (onoise_spectrum^2 - onoise_rsrc^2)/(4*kb*290*50*h2)
  let nfdb = 10*log10(fn)
  echo "nf_db_$cs = $&nfdb"
  setplot const
end
.endc
.end
