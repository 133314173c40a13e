* tank_f0: lna_tank + coil + lna_output (real follower gate) + 0.15 pF stand-in for the input stage
* (cascode M2 drain and feedback follower gate; replaced by the real blocks in the whole amplifier).
* 1 A ac current into tank; per band: peak of |Z| and phase-zero frequency, |Z| at the centre (ZL),
* loaded Q, switched-branch Q, capacitance shares and the corner shift they predict.
* Run: mkdir -p build/blocks && cd build/blocks && ngspice -b ../../benches/blocks/tank_f0.sp
* (other corners: sed 's/sky130.lib.spice tt/sky130.lib.spice ss/' into the run folder, see notes)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../design/coil.spice
.include ../../design/lna_tank.spice
.include ../../design/lna_output.spice
.temp 27
.param vsup=1.8 vsw=1.8
Vdd vdd 0 {vsup}
Vsw sw 0 {vsw}
Xcoil vdd tank coil
Xtk tank sw vdd 0 lna_tank
Xout tank out i_out vdd 0 lna_output
Iout vdd i_out 100u
Cdc out ld 100p
Rl ld 0 1k
Cl ld 0 200f
Cx tank 0 0.15p
Iac 0 tank dc 0 ac 1
.control
set num_threads=1
* kit device shifts at the corners (measured with the kit, see notes/lna_tank-peak-shares.md):
* MIM 20.5 um unit cap high/low +12.5/-11.8 %; Cmos ss/ff -0.25/+0.26 % (nfet_01v8 toxe has no corner);
* Msw Coff ss/ff +5.2/-5.8 %; 0.15 pF stand-in counted as junction +14.8/-15 %
op
let lcoil=@l.xcoil.l1[inductance]
let rscoil=@r.xcoil.r1[resistance]
let rpcoil=@r.xcoil.r2[resistance]
let rcg=@r.xtk.rcg[resistance]
let cmim=@c.xtk.xcsw.c1[capacitance]
set lcoil=$&lcoil
set rscoil=$&rscoil
set rpcoil=$&rpcoil
set rcg=$&rcg
set cmim=$&cmim
echo "tank_lcoil_h = $lcoil"
echo "tank_cmim_f = $cmim"
echo "tank_rcg_ohm = $rcg"
set vsup=1.8

* ---------------- band 0 (sw = {vsup} V, centre 1.85e9 Hz) ----------------
alterparam vsw=$vsup
reset
op
let vsd_dc=v(xtk.sd)
let vtk_dc=v(tank)
echo "tank_b0_vsd_dc_v = $&vsd_dc"
echo "tank_b0_vtank_dc_v = $&vtk_dc"
ac lin 2401 1.2e9 3.6e9
let zm=mag(v(tank))
let ph=phase(v(tank))
meas ac zpk max zm
let idx=0
let imax=0
while idx < length(zm)
  if zm[idx] > zm[imax]
    let imax=idx
  end
  let idx=idx+1
end
let fpk=real(frequency[imax])
meas ac f0ph when ph=0 cross=1
meas ac zl find zm at=1.85e9
let z3=zpk/sqrt(2)
set z3=$&z3
meas ac flo when zm=$z3 rise=1
meas ac fhi when zm=$z3 fall=1
let ql_bw=fpk/(fhi-flo)
let ql_zl=zl/(2*pi*1.85e9*$lcoil)
let pk_err=100*(fpk/1.85e9-1)
let ph_err=100*(f0ph/1.85e9-1)
let mid_err=100*(sqrt(fpk*f0ph)/1.85e9-1)
echo "tank_b0_f0_peak_hz = $&fpk"
echo "tank_b0_f0_phase_hz = $&f0ph"
echo "tank_b0_peak_error_pct = $&pk_err"
echo "tank_b0_phase_error_pct = $&ph_err"
echo "tank_b0_mid_error_pct = $&mid_err"
echo "tank_b0_zl_ohm = $&zl"
echo "tank_b0_ql_bw = $&ql_bw"
echo "tank_b0_ql_zl = $&ql_zl"
ac lin 1 1.85e9 1.85e9
let w=2*pi*1.85e9
let vt=v(tank)
let isw=j(w)*$cmim*(vt-v(xtk.sd))
let ysw=isw/vt
let ycm=((vt-v(xtk.cg))/$rcg)/vt
let ycoil=1/(j(w)*$lcoil+$rscoil)+1/$rpcoil
let yrest=1/vt-ycoil-ysw-ycm
let csw_e=real(imag(ysw)/w)
let ccm_e=real(imag(ycm)/w)
let crest=real(imag(yrest)/w)
let rrest=real(1/real(yrest))
let ctot=csw_e+ccm_e+crest
let q_sw=real(imag(ysw)/real(ysw))
let q_cm=real(imag(ycm)/real(ycm))
let coff=real(imag(isw/v(xtk.sd))/w)
let ssw=csw_e/ctot
let s_mim=ssw
let s_off=0
let s_mos=ccm_e/ctot
let s_std=0.15e-12/ctot
let s_rest=(crest-0.15e-12)/ctot
let shift_hi=-50*(s_mim*0.125+s_mos*(-0.0025)+s_off*0.052+s_std*0.148)
let shift_lo=-50*(s_mim*(-0.118)+s_mos*0.0026+s_off*(-0.058)+s_std*(-0.15))
let arch_hi=-50*(s_mim*0.136-s_mos*0.035+(s_off+s_std)*0.148)
let arch_lo=-50*(-s_mim*0.126+s_mos*0.037-(s_off+s_std)*0.15)
echo "tank_b0_c_total_f = $&ctot"
echo "tank_b0_c_switched_branch_f = $&csw_e"
echo "tank_b0_c_cmos_f = $&ccm_e"
echo "tank_b0_c_rest_f = $&crest"
echo "tank_b0_share_mim = $&s_mim"
echo "tank_b0_share_cmos = $&s_mos"
echo "tank_b0_share_msw_junction = $&s_off"
echo "tank_b0_share_standin_0p15pf = $&s_std"
echo "tank_b0_share_follower_rq = $&s_rest"
echo "tank_b0_msw_coff_f = $&coff"
echo "tank_b0_q_switched_branch = $&q_sw"
echo "tank_b0_q_cmos_branch = $&q_cm"
echo "tank_b0_r_rest_ohm = $&rrest"
echo "tank_b0_shift_pred_caphi_ss_pct = $&shift_hi"
echo "tank_b0_shift_pred_caplo_ff_pct = $&shift_lo"
echo "tank_b0_shift_archbudget_hi_pct = $&arch_hi"
echo "tank_b0_shift_archbudget_lo_pct = $&arch_lo"

* ---------------- band 1 (sw = 0 V, centre 2.45e9 Hz) ----------------
alterparam vsw=0
reset
op
let vsd_dc=v(xtk.sd)
let vtk_dc=v(tank)
echo "tank_b1_vsd_dc_v = $&vsd_dc"
echo "tank_b1_vtank_dc_v = $&vtk_dc"
ac lin 2401 1.2e9 3.6e9
let zm=mag(v(tank))
let ph=phase(v(tank))
meas ac zpk max zm
let idx=0
let imax=0
while idx < length(zm)
  if zm[idx] > zm[imax]
    let imax=idx
  end
  let idx=idx+1
end
let fpk=real(frequency[imax])
meas ac f0ph when ph=0 cross=1
meas ac zl find zm at=2.45e9
let z3=zpk/sqrt(2)
set z3=$&z3
meas ac flo when zm=$z3 rise=1
meas ac fhi when zm=$z3 fall=1
let ql_bw=fpk/(fhi-flo)
let ql_zl=zl/(2*pi*2.45e9*$lcoil)
let pk_err=100*(fpk/2.45e9-1)
let ph_err=100*(f0ph/2.45e9-1)
let mid_err=100*(sqrt(fpk*f0ph)/2.45e9-1)
echo "tank_b1_f0_peak_hz = $&fpk"
echo "tank_b1_f0_phase_hz = $&f0ph"
echo "tank_b1_peak_error_pct = $&pk_err"
echo "tank_b1_phase_error_pct = $&ph_err"
echo "tank_b1_mid_error_pct = $&mid_err"
echo "tank_b1_zl_ohm = $&zl"
echo "tank_b1_ql_bw = $&ql_bw"
echo "tank_b1_ql_zl = $&ql_zl"
ac lin 1 2.45e9 2.45e9
let w=2*pi*2.45e9
let vt=v(tank)
let isw=j(w)*$cmim*(vt-v(xtk.sd))
let ysw=isw/vt
let ycm=((vt-v(xtk.cg))/$rcg)/vt
let ycoil=1/(j(w)*$lcoil+$rscoil)+1/$rpcoil
let yrest=1/vt-ycoil-ysw-ycm
let csw_e=real(imag(ysw)/w)
let ccm_e=real(imag(ycm)/w)
let crest=real(imag(yrest)/w)
let rrest=real(1/real(yrest))
let ctot=csw_e+ccm_e+crest
let q_sw=real(imag(ysw)/real(ysw))
let q_cm=real(imag(ycm)/real(ycm))
let coff=real(imag(isw/v(xtk.sd))/w)
let ssw=csw_e/ctot
let s_mim=ssw*coff/($cmim+coff)
let s_off=ssw*$cmim/($cmim+coff)
let s_mos=ccm_e/ctot
let s_std=0.15e-12/ctot
let s_rest=(crest-0.15e-12)/ctot
let shift_hi=-50*(s_mim*0.125+s_mos*(-0.0025)+s_off*0.052+s_std*0.148)
let shift_lo=-50*(s_mim*(-0.118)+s_mos*0.0026+s_off*(-0.058)+s_std*(-0.15))
let arch_hi=-50*(s_mim*0.136-s_mos*0.035+(s_off+s_std)*0.148)
let arch_lo=-50*(-s_mim*0.126+s_mos*0.037-(s_off+s_std)*0.15)
echo "tank_b1_c_total_f = $&ctot"
echo "tank_b1_c_switched_branch_f = $&csw_e"
echo "tank_b1_c_cmos_f = $&ccm_e"
echo "tank_b1_c_rest_f = $&crest"
echo "tank_b1_share_mim = $&s_mim"
echo "tank_b1_share_cmos = $&s_mos"
echo "tank_b1_share_msw_junction = $&s_off"
echo "tank_b1_share_standin_0p15pf = $&s_std"
echo "tank_b1_share_follower_rq = $&s_rest"
echo "tank_b1_msw_coff_f = $&coff"
echo "tank_b1_q_switched_branch = $&q_sw"
echo "tank_b1_q_cmos_branch = $&q_cm"
echo "tank_b1_r_rest_ohm = $&rrest"
echo "tank_b1_shift_pred_caphi_ss_pct = $&shift_hi"
echo "tank_b1_shift_pred_caplo_ff_pct = $&shift_lo"
echo "tank_b1_shift_archbudget_hi_pct = $&arch_hi"
echo "tank_b1_shift_archbudget_lo_pct = $&arch_lo"
.endc
.end
