* piano-tank bench fixture: the amplifier with its control pins, bias monitor, trim code and
* package. The deck's own supply source drives vdd_pcb (DC, or a ramp in the start-up bench);
* the chip's vdd and vss reach it and ground through a lead each, by default a bond wire (lbond
* 1 nH, rbond 0.1 ohm); a row that sets lbond = 0 and rbond = 0 puts a stiff supply at the IP's own
* pins. A lead's resistance is at least 1 uohm: ngspice takes 0 ohm as 1e-12 ohm, whose
* conductance drowns a transient's supply current in rounding (the pd bench read -72 to +114 uA).
* Every on-chip reference, the RF port, the control levels and the mixer load, is the chip's vss.
* Each deck sets band
* (0 = 1.85 GHz, 1 = 2.45 GHz) from the row's `at`; the trim code comes from the trim table by
* process_index. pd is low (operating) unless a deck sets pd=1 (power-down: pd follows the
* chip's vdd, falling to 0 in 1 ns at pd_release, never by default). Defaults for running a deck
* by hand; signoff sets its own after the deck.
.param vdd=1.8 process_index=0 pd=0 pd_release=1
.param lbond=1n rbond=0.1
.include design/trim.spice
Lbvdd vdd_pcb vdd_bw {lbond}
Rbvdd vdd_bw vdd {max(rbond, 1u)}
Lbvss vss vss_bw {lbond}
Rbvss vss_bw 0 {max(rbond, 1u)}
Eband band vss vdd vss {band}
Etrim0 trim0 vss vdd vss {trim0_code}
Etrim1 trim1 vss vdd vss {trim1_code}
Bpd pd vss v = v(vdd, vss) * {pd} * (1 - min(max((time - {pd_release}) / 1e-9, 0), 1))
* ibias is sourced into a bench voltage of vdd/2
Eibias ibias vss vdd vss 0.5
Xdut rfin out band trim0 trim1 pd ibias vdd vss piano_tank
