* piano-tank bench fixture: the amplifier with its control pins, bias monitor and trim code.
* The supply source is the deck's own (DC, or a ramp in the start-up bench): every control pin
* is a full-swing CMOS level of that supply; each deck sets band (0 = 1.85 GHz, 1 = 2.45 GHz)
* from the row's `at`, and the trim code comes from the trim table by process_index.
* Defaults for running a deck by hand; signoff sets its own after the deck.
.param vdd=1.8 process_index=0
.include design/trim.spice
Etrim0 trim0 0 vdd 0 {trim0_code}
Etrim1 trim1 0 vdd 0 {trim1_code}
Vpd pd 0 0
* ibias is sourced into a bench voltage of vdd/2 (architecture: Top-level ports)
Eibias ibias 0 vdd 0 0.5
Xdut rfin out band trim0 trim1 pd ibias vdd 0 piano_tank
