* blk_cmos_cap: lna_cmos alone (signoff/lna_cmos.toml, row cmos_cap). The drawn MOS capacitor's
* capacitance at band 0's centre, 1.85 GHz, seen at its gate port cg with the gate at vdd as in the
* tank (the coil holds tank, and cg behind design/cmos_loss.spice, at vdd; source, drain and body
* at vss): C = Im(Y)/w, Y the admittance into cg. On the extraction it holds the drawn gate's
* wiring (straps, bars, verticals) besides the kit model's cgg.
* Run: signoff sim signoff/lna_cmos.toml cmos_cap --corner X
.param vdd=1.8
.param fc=1.85e9
.csparam fc={fc}
Vcg cg 0 dc {vdd} ac 1
Xdut cg 0 lna_cmos
.control
ac lin 1 $&fc $&fc
let y = -i(vcg)
let cmos_cap_ff = real(imag(y)/(2*pi*fc)*1e15)
echo "cmos_cap_ff = $&cmos_cap_ff"
.endc
.end
