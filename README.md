# piano-tank

piano-tank is a dual-band low-noise amplifier IP on SKY130 for the receive path of a Bluetooth
(2.45 GHz) and 1.8 GHz cellular radio. Its input is matched without an inductor, by switchable
active shunt feedback; its load is a parallel LC tank, retuned between the bands by a switched MIM
capacitor; a constant-gm beta multiplier biases it. It runs from one 1.62-1.98 V supply over
-40 to 105 C, and drives a mixer input modelled as 1 kohm in parallel with 200 fF.

Every block is transistors on the kit. The core (input stage, feedback, switched bank, Rq and
the supply decoupling), the bias block, the output follower and the tank's MOS capacitor are each
drawn by a short Magic Tcl script, checked by DRC and LVS alone, and every row is simulated on
their extractions (capacitance only); the coil is a lumped model beside them, and the control
decode is SystemVerilog taken through the OpenROAD flow onto sky130_fd_sc_hd cells, whose routed
netlist, typed out in SPICE, is what the amplifier simulates. A Python model of the amplifier as its design equations (`model/`) is
checked against the transistors at every corner.

**For an integrator: the datasheet, [`doc/datasheet.md`](doc/datasheet.md)** (pins, operating
conditions, every row's least, typical and greatest figure over the corners and the crossing
grid, the curves, the trim table, power-down, the control logic's timing, area, and what is not
met). `make touchstone` writes the two-port as Touchstone files per corner and band into
`build/touchstone/`.

## Block diagram

```
                vdd (bond wire) ──────────────────────┬─────────────────┐
          ┌── coil (L 4.3 nH, Q 8, ideal) ───┐        │                 │
  vdd_tank│                              tank│     vdd│                 │
        ┌─┴─────────────── lna_core (drawn) ─┴────────┴─────┐     ┌─────┴──────┐
 rfin ─┤Cin├─ g1 ──Rg1── g1m ─ M1 + M2 (lna_input)          │     │ lna_output │── out ── 1k || 200f
        │     │  └ Rb ─ replica Mrep ◄─ i_g1    │ tank       │     │ Mo + sink  │
        │     └──── Cc ── Rf ── Mfb + sinks (lna_feedback) ◄─ i_fb, en_*       │
        │           Csw + switch Msw, Rsd, Rq, Rdec, decoupling (lna_tank) ◄─ sw │
        └───────────────────────────────────────────────────┘     └─────┬──────┘
              tank ─ cmos_loss (Rcg, Rpo) ─ lna_cmos (Cmos, drawn)      │ i_out
                  ┌──────────────────────────────────────────────────────┴──┐
  vcas, i_g1, i_fb┤ lna_bias (drawn): constant-gm beta multiplier, vcas stack  ├── ibias
                  │ start-up, pd gates                                       │
                  └──────────────────────────────────────────────────────────┘
 band, trim0, trim1, pd ── lna_ctrl (kit cells, routed) ── sw, en_b0, en_b1, en_t0, en_t1, pd_b
```

Blocks, one a file under `design/`: `lna_input`, `lna_feedback`, `lna_tank`, `lna_cmos`, `coil`,
`lna_output`, `lna_bias` are xschem schematics (`.sch`, with the reason for every device's size
beside it) and their generated netlists (`.spice`, `make netlist`); `lna_core` is the xschem
schematic of the drawn core, holding `lna_input`, `lna_feedback` and `lna_tank` through their
symbols. `lna_ctrl` is `rtl/lna_ctrl.sv` taken through the kit's stock OpenROAD flow on
sky130hd (`make ctrl`: `flow/lna_ctrl/`, `scripts/ctrl_flow.sh`, routed), its final netlist
typed out in SPICE from the kit's cell netlists with the flow's extracted wire loads
(`scripts/ctrl_spice.py`) as `design/lna_ctrl.spice`, generated; signoff's rebuilt check fails
when that committed copy differs from the flow's fresh one (`make ctrl-netlist` renews it).

Drawn, each by its own script under `layout/` (which sources `layout/idioms.tcl`, the painting
idioms, and draws nothing else), each signed off alone by `signoff/BLOCK.toml` (DRC, LVS,
extraction, one row on the block at tt, ss_hot and ff_cold), with its area from that run:

| block | script | what it holds, and the matching it is drawn for | area |
|---|---|---|---|
| `lna_core` | `layout/lna_core.tcl` | M1 and its cascode with the replica inside M1's row, Cin, the feedback follower, Rf, Cc and the sink array interdigitated about its reference, Csw over the band switch, Rq, the supply decoupling on the core's rail vdd_tank (the top edge's bus, its port beside the tank's), Rdec from vdd's port on the right edge | 53,117 um2 (308 x 172 um) |
| `lna_bias` | `layout/lna_bias.tcl` | the pfet mirror's 640 equal fingers as one common-centroid array (every output's centroid at the array's centre, dummies at the row ends), the reference pair with MN1 at the centre of its row, the source resistors and the vx string as one array of equal strips | 21,293 um2 (168 x 127 um) |
| `lna_output` | `layout/lna_output.tcl` | Mo in one row; the sink Ms and its diode Md in one row with Md at the centre; Rso, Rdo and Cfo | 2,767 um2 (52 x 53 um) |
| `lna_cmos` | `layout/lna_cmos.tcl` | Cmos as one array of 40 equal gates contacted at both ends, its port at the gate | 316 um2 (19 x 17 um) |

`design/piano_tank.spice` is the hand-written top level. It joins g1 to M1's gate g1m through
`Rg1`, M1's gate resistance from the drawn geometry (2.63 ohm, `scripts/rg1.py` from the geometry
that `make layout` logs), which neither the kit's model nor a capacitance-only extraction holds;
it puts `lna_cmos` behind `cmos_loss` (`design/cmos_loss.spice`: Rcg, the channel's loss that the
kit's quasi-static model hides, and Rpo, the drawn gate's resistance, ideal resistors that can't be
drawn, which the cmos bench uses too); and it carries the wires between the blocks as a table from
the floorplan of the whole amplifier (`make floorplan`, `layout/floorplan.py`: every drawn block
placed, none routed, the wires measured along their planned paths; `doc/piano_tank_floorplan.png`;
its blocks and the control take 486 x 244 um beside the coil). `design/trim.spice` is the
generated trim table (`make trim`). The core holds its own decoupling (0.15 nF of MOS gates under
40 pF of MIM) on its rail `vdd_tank`, which `vdd` reaches through Rdec (1 ohm); the coil, Rq, Rsd
and the feedback follower return to `vdd_tank`, so the tank's current closes on chip whatever the
supply at the pins. The supply network is a condition of use: the rows hold on a stiff supply at
the IP's pins (the rows ending in `_stiff`) and on a lead of 1 nH and 0.1 ohm in each of vdd and
vss (every bench's bond wires); with 4 nH leads Rollett K falls to 0.86 at ff_cold near 107 MHz
(extracted; `signoff sim signoff/piano_tank.toml sp --at band=0,1 --at lbond=3e-9,4e-9 --at
rbond=0.1 --samples 0`, 2026-12-25; the datasheet's operating conditions give the rest).

## Results

Every row of the specification, from `signoff run signoff/piano_tank.toml` on 2026-12-25 at
commit 066592a (run S of the datasheet; its verdict SIGNOFF PASS, its five planted faults
caught), after trim (codes tt 00, ss with high passives 11, ff with low 00, ss with typical 11, ss
with low 00, ff with high 11). "Extracted" means that the run simulated the drawn blocks'
extractions (capacitance only; `make extract`, each matched by signoff against its schematic):
the core, the bias block, the output follower and the tank's MOS capacitor, with the coil's
lumped model, the control as the flow's typed-out netlist and the floorplan's wires between the
blocks. The twelve corners are the four of the locked limits and eight crossings of the
specification's ranges kept as corners: the worst point of each row over the crossing grid and the
points where a row missed on an earlier design (`signoff/piano_tank.toml`). Every row runs on the
bench's bond wires (1 nH and 0.1 ohm in each of vdd and vss); the project's rows ending in `_stiff`
take the small-signal rows and the silicon estimate's again on a stiff supply at the IP's pins,
the specification's "1.8 V supply". Every row of the specification is met at every corner, on
both supplies. The tables are printed by `scripts/results_table.py` from
that run's `build/signoff/piano_tank/spec/values.csv`; the verdict of the commit as it stands is
CI's (`.ci/run`).

| row | limit | tt, band 0 | tt, band 1 | worst over the corners (where) | from |
|---|---|---|---|---|---|
| gain | >= 12 dB | 15.93 | 16.64 | 14.47 (x_ss_low_lv_hot band=0) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| gain_typical | >= 12 dB | 15.93 | 16.64 | 15.93 (tt band=0) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| s11 | <= -8 dB | -18.59 | -21.83 | -9.44 (ss_hot band=0) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| peak | <= 6 % | 1.00 | 0.68 | 5.33 (ss_hot band=0) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| nf | <= 5.5 dB | 3.94 | 3.91 | 4.99 (ss_hot band=0) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| iip3 | >= -12 dBm | 1.18 | -2.64 | -8.38 (ss_cold band=1) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| stability | >= 1  | 11.25 | 7.01 | 6.24 (ss_cold band=1) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| startup | >= 0.95 and <= 1.05  | 1.0000 (10 ns ramp) | 1.0000 (100 us ramp) | 0.9998 (x_ss_low_lv_hot tramp=1e-08) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| power | <= 28 mW | 24.52 | 25.40 | 25.40 (tt band=1) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| model | <= 1 dB | 0.01 | 0.01 | 0.02 (ff_cold band=0) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| gain_mismatch | >= 12 dB | 15.80 | 16.51 | 15.80 (tt band=0 sample 14) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| s11_mismatch | <= -8 dB | -18.09 | -20.82 | -18.09 (tt band=0 sample 22) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| nf_stretch | <= 3.5 dB | 3.94 | 3.91 | 3.94 (tt band=0) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| s11_stretch | <= -12 dB | -18.59 | -21.83 | -9.44 (ss_hot band=0) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |

The project's own rows, from the same run: the tank MOS capacitor's channel, the supply
resonance's Q, the small-signal rows on a stiff supply, the peak and S11 on the silicon estimate
(below), power-down leakage and wake-up,
the trim table's freshness (at the seven corners where the codes are decided), the feedback
follower's floor and headroom, the shunt-feedback loop's phase margin by Tian's method (with the
50 ohm port, and with the port open as a stretch), S11 over 60 mismatch samples at ss_hot, the
corner where S11 is worst, and the control logic: its RTL bench, its flow's timing, DRC and LVS,
and its drivers on transistors.

| row | limit | tt, band 0 | tt, band 1 | worst over the corners (where) | from |
|---|---|---|---|---|---|
| cmos_channel | >= 98 % | 99.78 (no band) | - | 99.44 (ss_hot) | extracted, every cell its bench uses |
| cmos_rcg | >= 1 and <= 1.5  | 1.21 (no band) | - | 1.12 (ss_hot) | extracted, every cell its bench uses |
| supply_q | <= 3  | 2.43 (no band) | - | 2.79 (x_ss_low_lv_cold) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| gain_stiff | >= 12 dB | 15.86 | 16.61 | 14.40 (x_ss_low_lv_hot band=0 lbond=0 rbond=0) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| s11_stiff | <= -8 dB | -19.03 | -21.84 | -9.36 (ss_hot band=0 lbond=0 rbond=0) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| peak_stiff | <= 6 % | 1.07 | 0.72 | 5.41 (ss_hot band=0 lbond=0 rbond=0) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| nf_stiff | <= 5.5 dB | 3.95 | 3.92 | 5.00 (ss_hot band=0 lbond=0 rbond=0) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| stability_stiff | >= 1  | 11.46 | 7.13 | 6.35 (ss_cold band=1 lbond=0 rbond=0) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| peak_silicon_stiff | <= 6 % | 0.14 | 0.61 | 5.19 (ff_cold band=0 lbond=0 rbond=0) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| s11_silicon_stiff | <= -8 dB | -16.23 | -22.32 | -9.40 (ff_cold band=0 lbond=0 rbond=0) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| peak_silicon | <= 6 % | 0.21 | 0.57 | 5.25 (ff_cold band=0) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| s11_silicon | <= -8 dB | -15.88 | -21.86 | -9.20 (ff_cold band=0) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| pd_leak | <= 10 uA | 0.01 (no band) | - | 0.08 (x_ff_high_lv_hot) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| pd_wake | >= 0.95 and <= 1.05  | 1.0000 (no band) | - | 0.9998 (x_ss_low_lv_hot) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| trim_table | <= 0  | 0.00 (no band) | - | 0.00 (tt) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| fb_floor | >= 1.5  | 2.14 | 2.18 | 1.53 (x_ff_high_lv_cold band=1) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| fb_headroom | >= 0.05 V | 0.60 | 0.58 | 0.17 (x_ss_low_lv_hot band=1) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| loop_pm | >= 45 deg | 180.00 | 180.00 | 120.38 (ff_cold band=1) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| loop_pm_open | >= 45 deg | 40.74 | 34.08 | 32.87 (ss_cold band=1) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| s11_mismatch_worst | <= -8 dB | - | - | -9.22 (ss_hot band=0 sample 6) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| ctrl_rtl_failures | <= 0  | 0.00 (no band) | - | 0.00 (tt) | the control's RTL (Icarus, Verilator) |
| ctrl_rtl_vectors | >= 16  | 16.00 (no band) | - | 16.00 (tt) | the control's RTL (Icarus, Verilator) |
| ctrl_rtl_unknown | <= 0  | 0.00 (no band) | - | 0.00 (tt) | the control's RTL (Icarus, Verilator) |
| ctrl_rtl_pd_off | <= 0  | 0.00 (no band) | - | 0.00 (tt) | the control's RTL (Icarus, Verilator) |
| ctrl_rtl_lint | <= 0  | 0.00 (no band) | - | 0.00 (tt) | the control's RTL (Icarus, Verilator) |
| ctrl_setup_slow | >= 0 ns | 0.14 (no band) | - | 0.14 (tt) | the control's routed block (OpenSTA, the router, Magic, Netgen) |
| ctrl_setup_slow_hot | >= 0 ns | 0.53 (no band) | - | 0.53 (tt) | the control's routed block (OpenSTA, the router, Magic, Netgen) |
| ctrl_setup_fast | >= 0 ns | 1.38 (no band) | - | 1.38 (tt) | the control's routed block (OpenSTA, the router, Magic, Netgen) |
| ctrl_unconstrained | <= 0  | 0.00 (no band) | - | 0.00 (tt) | the control's routed block (OpenSTA, the router, Magic, Netgen) |
| ctrl_drv | <= 0  | 0.00 (no band) | - | 0.00 (tt) | the control's routed block (OpenSTA, the router, Magic, Netgen) |
| ctrl_drc | <= 0  | 0.00 (no band) | - | 0.00 (tt) | the control's routed block (OpenSTA, the router, Magic, Netgen) |
| ctrl_antenna | <= 0  | 0.00 (no band) | - | 0.00 (tt) | the control's routed block (OpenSTA, the router, Magic, Netgen) |
| ctrl_magic_drc | <= 0  | 0.00 (no band) | - | 0.00 (tt) | the control's routed block (OpenSTA, the router, Magic, Netgen) |
| ctrl_lvs | <= 0  | 0.00 (no band) | - | 0.00 (tt) | the control's routed block (OpenSTA, the router, Magic, Netgen) |
| ctrl_delay | <= 2 ns | - (no band) | - | 1.55 (ss_cold) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| ctrl_level_high | <= 10 mV | - (no band) | - | 0.13 (ss_cold) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |
| ctrl_level_low | <= 10 mV | - (no band) | - | 0.12 (ss_hot) | extracted lna_core, lna_bias, lna_output, lna_cmos, other blocks schematic |

All are met but the stretch rows (`signoff/pending`). Each drawn block's own configuration
(`signoff run signoff/BLOCK.toml`: DRC, LVS, extraction and one row on the block alone at tt,
ss_hot and ff_cold) ends in SIGNOFF PASS on the same day: `lna_core` (core_gain 16.89 dB at
least, and its planted layout fault caught by LVS), `lna_bias` (the outputs against 11 : 2 : 2 : 1
of PA1 within 0.34 %, and its planted layout fault caught by LVS), `lna_output` (the follower's
gain into the mixer load -1.91 dB at worst against -3 dB) and `lna_cmos` (627.4 fF at tt, 619.3 to
634.2 fF over its corners, against 604-649 fF).

**The crossing grid.** Resistors and capacitors vary apart from the MOS devices, so every row is
also run at the 16 crossings of ss and ff MOS, low and high passives, 1.62 and 1.98 V, -40 and
105 C, on the bond wires and on a stiff supply at the pins (`make crossings`, a few minutes on 8
cores, writes `doc/crossings.md`). On this design every point meets every row in both bands on
both netlists and both supplies: worst gain 14.40 dB (stiff; 14.47 on the bond wires), S11
-9.36 dB (stiff; -9.44), peak 5.41 % (stiff; 5.33), NF 5.00 dB, K 5.96, and on the silicon
estimate peak 5.25 % and S11 -9.20 dB (both on the bond wires). The follower, loop and IIP3 rows
were run at the same points on the same design, on both supplies (`signoff sim
signoff/crossings.toml follower loop iip3 --corner <the 16 points and tt> --at band=0,1 --samples
0`, and again with `--at lbond=0 --at rbond=0`): worst fb_floor 1.535, fb_headroom 0.17 V,
loop_pm 120.4 degrees, IIP3 -8.38 dBm (ss_cold band 1; -8.26 dBm stiff), and the stretch
loop_pm_open 31.42 degrees (x_ss_high_hv_cold band 1).

**The silicon estimate.** The kit's Magic rules count the metal4 over metal3 overlap under each
MIM's top plate, which the plate shields on silicon. `make extract` also writes the extraction
without the capacitance between each signal MIM's own two plates (`scripts/silicon.py`), and the
`silicon` bench runs the ac deck on it at every corner (rows `peak_silicon`, `s11_silicon`, and
their `_stiff` twins). The tank is centred on the midpoint of band 0's span over both netlists
and both supplies: -5.41 to +5.25 % over the grid, about -0.08 %.

**The model.** `model/` writes the amplifier as its nodal equations (M1's gm and Cgs, the cascode,
the feedback's Rf, Cc and follower, the tank's L, Csw with the switch's Ron or Coff, Cmos, Rq, the
output follower, the mixer load and the rails), every element taken from block runs at the
corner (`scripts/model_bench.py`). The locked `model` row compares its gain with the transistors'
at every corner: 0.02 dB apart at most. `make sweeps` (outside CI) uses it for an out-of-band
blocker, the cascade with a mixer and the band-0 peak's spread split into its causes
(`doc/sweeps.md`, `doc/sweeps.png`, on an earlier design, before the blocks were drawn and the
core's rail `vdd_tank`; not run again); every figure there is the model's.

![gain and S11 at tt](doc/ac_tt.png)

Gain and S11 against frequency at tt, both bands, on the extracted core (`make plots`, which runs
`signoff sim signoff/piano_tank.toml ac --corner tt --at band=0,1 --samples 0`).

![the drawn core](doc/lna_core_layout.png)

The drawn core, 308 x 172 um (`make layout-png`): the input capacitor's four units and the
feedback capacitor's one at the left, the switched capacitor over its switch, the decoupling array
at the right, and along the top the input stage, the feedback follower and its sinks, under the
`vdd_tank` bus, which widens into a plate over Rdec at the top right.

![the floorplan](doc/piano_tank_floorplan.png)

The floorplan of the whole amplifier (`make floorplan`): the core at the bottom, the bias block
at its left, the MOS capacitor, the output follower and the control along its top edge, and the
coil's planned outline above; the wires between the blocks are measured along their planned paths
and carried in the top level. Each drawn block's own picture is `doc/BLOCK_layout.png`.

The mismatch rows are the worst of 30 samples at tt. The stretch rows gate nothing and are not
met (`signoff/pending`). The review table, `doc/design_review.rst`, gives each finding of the
design reviews with its failing case, its fix, the test or run that guards it and the figure it
printed.

## Set-up and use

piano-tank needs `signoff`, the project's sign-off tool, on the PATH, beside ngspice 45, xschem,
Magic, Netgen, KLayout, OpenROAD-flow-scripts (`$FLOW_HOME`), Yosys, Icarus and Verilator, and
the SKY130 kit under `$PDK_ROOT`. On a fresh machine two commands do all the set-up and the work:

    make signoff    # draws and extracts the blocks, takes the control through its flow, then signoff run on every configuration
    make test       # the same, with the tests (pytest) beside the sign-offs

Both first install the Python packages of `requirements.txt` with pip; `make -j6` runs the
independent steps side by side. `.ci/run` checks that the tools and the kit are there, installs
the same packages and runs `make -j6 test` with an empty HOME.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, `signoff/pending`, which holds every row not met and every part not
built yet; it is not a sign-off.

Other targets: `make netlist` (the xschem netlists), `make layout` (the drawn blocks, into
`build/layout/`), `make extract` (their extractions, each device's fingers joined into one
instance, and the core's silicon estimate), `make floorplan` (the whole amplifier's floorplan and
its wires), `make layout-xor XOR_REF=old.gds` (a layout against an earlier GDS), `make trim` (the trim search: every code's figures at every corner, then
`design/trim.spice`; `make trim TRIM_CONFIG=signoff/crossings.toml` searches the crossings'
corners too), `make crossings` (the crossing grid, `doc/crossings.md`), `make sweeps` (the
model's sweeps, `doc/sweeps.md`), `make plots` and `make layout-png` (the README's ac plot and each drawn block's picture), `make
ctrl` and `make ctrl-netlist` (the control's flow and its committed netlist), `make touchstone`
(the two-port per corner and band, `build/touchstone/`), `make datasheet-plots` (the datasheet's
curves) and `make datasheet` (`doc/datasheet.md`, from the sign-off runs and the grid). One bench at one corner, while designing:
`signoff sim signoff/piano_tank.toml ac --corner tt --at band=0,1 --samples 0`.

## Files

- `design/`: the blocks (xschem schematics and their netlists; lna_ctrl's netlist from the flow),
  the core's schematic, the top level and the trim table.
- `rtl/`: the control decode `lna_ctrl.sv`, its self-checking bench and its reset test (Icarus).
  `flow/lna_ctrl/`: the flow's configuration and SDC (2 ns on every path, the outputs' real
  loads, slow and fast corners with a 5 % derate).
- `layout/`: the Magic scripts that draw the blocks (`lna_core.tcl`, `lna_bias.tcl`,
  `lna_output.tcl`, `lna_cmos.tcl`), the idioms they all source (`idioms.tcl`, which draws nothing);
  `extract.tcl`, their extraction; `floorplan.py`, the whole amplifier's floorplan and its wires;
  `png.py`, the pictures; `xor.py`, the XOR of a layout against an earlier GDS (`make layout-xor`).
- `benches/`: one deck per row that transistors answer (`ac`, `noise`, `iip3`, `sp`, `startup`,
  `power`, `tank`, `cmos`, `supply`, `loop`, `pd_leak`, `pd_wake`, `ctrl_drive`), the
  datasheet's `nf_sweep`, their fixture and post scripts; `benches/blocks/`:
  the block benches, each a bench of the configuration (`signoff sim ... blk_NAME --corner X`).
- `scripts/`: the netlister, the trim search and its bench, the follower bench, the finger merge,
  the silicon estimate and its bench, the model bench, the crossing grid, the sweeps, the README's
  table and plots, the control's flow, its netlist typist and its two command benches (RTL and
  flow), the Touchstone writer, the datasheet's plots and the datasheet. `model/`: the Python model (numpy, scikit-rf): its block runs, its elements
  and nodal equations, the hand equations, the nonlinear terms and the cascade. `rfmeas/`: strict ngspice raw reader, S-parameters, K and mu,
  noise figure, two-tone IIP3, worst-case pickers, Tian's loop gain.
- `tests/`: known-answer cases of the measurement code and the model, the netlist, trim-table and
  silicon-estimate checks, and the
  planted faults (`tests/faults/*.patch`) that signoff applies to a copy; `tests/cases/` holds the
  inputs the tests write from.
- `signoff/`: the configurations (`piano_tank.toml`, `crossings.toml`, and one of kind analog for
  each drawn block: `lna_core.toml`, `lna_bias.toml`, `lna_output.toml`, `lna_cmos.toml`), the
  locked limits (a copy of the specification's, never edited) and the pending list.
- `doc/`: the datasheet (generated from `datasheet.md.in`), the review table, the crossing
  grid's table, the model's sweeps and the pictures. `notes/`: one note per design failure met, with
  its cause, fix and run.
