piano-tank design review table
==============================

Each finding of the design review of the architecture (R1-R6), the case of the second review of
the plan, each finding of the review of the first cut (F1-F10) and of the review of the drawn
core (F11-F20) and of the review of the built design (F21-F26), and a fault found in the built
design since (F27): its failing case, severity, the fix or the reason for none, the test or run
that guards it, and the figure that run printed. The severities of F1-F27 are the reviews' and
the finding's; those of R1-R6 and the case are this table's.

Runs named below, all on the design as committed with this table (2026-12-25); every run but
pytest, blocks and shares simulates the drawn blocks extracted (capacitance only: the core, the
bias, the output follower and the tank's MOS capacitor) with the coil's model and the control's
typed-out netlist:

- **run**: ``signoff run signoff/piano_tank.toml`` (every row at the twelve corners of the
  configuration, and its five planted faults).
- **core**, **bias**, **output**, **cmos**: ``signoff run signoff/BLOCK.toml`` for lna_core,
  lna_bias, lna_output and lna_cmos (DRC, LVS, extraction, the block's own row at tt, ss_hot and
  ff_cold, and the core's and the bias's layout faults; SIGNOFF PASS each).
- **grid**: ``make crossings`` (ac, noise, sp and the silicon estimate at the 16 crossings of
  the specification's ranges and tt, both bands, on the bench's bond wires and on a stiff supply
  at the IP's pins; ``doc/crossings.md``).
- **grid loops**: ``signoff sim signoff/crossings.toml follower loop iip3 --corner <the 16 grid
  points and tt> --at band=0,1 --samples 0``, and again with ``--at lbond=0 --at rbond=0`` (the
  stiff supply).
- **trim**: ``make trim TRIM_CONFIG=signoff/crossings.toml`` (every code at the 18 corners of the
  crossings configuration; the records in the trim table).
- **blocks**: ``signoff sim signoff/piano_tank.toml BENCH --corner x_ss_low_lv_hot --samples 0``
  for the block benches, ``--schematic`` for those that read devices by name (every block a
  schematic there); ``signoff sim signoff/piano_tank.toml tank --samples 0 --at band=0`` at the
  corners named.
- **shares**: ``signoff sim signoff/piano_tank.toml noise --corner tt --schematic --at band=0
  --samples 0``: every block as its schematic, so that the noise bench splits F-1 into the input
  stage, feedback and tank (on the flat extraction they count as one).
- **ci**: ``.ci/run`` on a clean clone (the tests and every sign-off).
- **pytest**: ``python3 -m pytest -q tests`` (part of ``make test``): known-answer cases of the
  measurement code, the model and the Rg1 solver, the netlist, floorplan, trim-table and
  silicon-estimate checks.

Every figure is on the bond wires unless a stiff supply is named. Not run again on this design,
and quoted from the runs of 2026-12-24 where named: the noise shares at ss_hot and at the grid's
worst NF point, the second mismatch seed (seed 7), the block benches other than those named above,
and the model's sweeps (``make sweeps``).

.. list-table::
   :header-rows: 1
   :widths: 5 20 6 20 17 24 8

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - figure printed
     - status
   * - R1
     - ss_hot, both bands: M1 sized from a noise equation 4x low, NF about 6.9 dB
     - high
     - equation corrected; gm1 about 50 mS (M1 64 fingers at 8.1 mA); ZL held by Rq
     - noise bench, each block's share of F-1 (shares; the nf row at every corner, run)
     - tt band 0: input stage 1.03, feedback 0.18, output 0.11, tank 0.040, coil 0.034, Cmos
       0.004, bias 0.001, Rg1 and bond wires 0.073; F-1 1.47 against the restated 1.35 budget.
       ss_hot band 0 (2026-12-24): input stage 1.47, feedback 0.20, output 0.19. Worst NF 4.99 dB
       (ss_hot band 0; 5.00 dB on the stiff supply) against 5.5
     - row met; budget line missed (pending)
   * - R2
     - one gain budget for both bands: band 0 9-10 dB at ss_hot, or IIP3 under -12 dBm at
       ff_cold band 1
     - high
     - Rq dominates ZL; gain and IIP3 budgeted per band
     - gain at ss_hot and IIP3 at ff_cold, both bands (run)
     - gain at ss_hot 15.41 / 16.71 dB; IIP3 at ff_cold 3.62 / -0.36 dBm. Least gain 14.47 dB
       (x_ss_low_lv_hot band 0; 14.40 dB on the stiff supply), least IIP3 -8.38 dBm (ss_cold band
       1; the drawn follower's intercept, notes/lna_output-iip3-drawn.md)
     - fixed
   * - R3
     - ff_cold band 0 with the tank 6 % high: S11 -7.2 dB at 1.80 GHz; the trim can't remove
       reactance
     - high
     - loaded Q 3.3-4.5 by Rq; the tank centred on the grid's span; Rf 294 ohm
     - the trim search's S11 for every code and process (trim); the s11 row's worst frequency
       (run)
     - worst S11 by code 00 / 01 / 10 / 11: tt -18.59 / -18.49 / -18.39 / -18.31 dB; ss, high
       passives -9.29 / -9.34 / -9.39 / -9.44; ff, low -10.12 ... -10.02; ss, typical -18.83 ...
       -19.18; ss, low -10.74 ... -10.63; ff, high -10.77 ... -11.00. Row's worst -9.44 dB
       (ss_hot band 0; -9.36 dB on the stiff supply)
     - row met; trim out of range (pending)
   * - R4
     - band 0 at ss_hot (and ff_cold): peak -6.6 to -6.8 %
     - medium
     - Csw of one 22.1 um unit; fixed capacitance from a MOS gate; the tank centred on the
       grid's span over both netlists and both supplies (F16, F27)
     - tank bench, f0 of the loaded tank at every corner (blocks); peak row (run)
     - bare tank, band 0: tt -2.38 %, ss_hot -5.37, ss_cold -5.46, ff_cold +0.78,
       x_ss_low_lv_hot +1.07, x_ff_high_hv_cold -5.63 % (the loop moves the gain peak up). Peak
       row's worst 5.33 % (ss_hot band 0; 5.41 % on the stiff supply)
     - row met
   * - R5
     - every corner: tones between FFT bins, IM3 swamped
     - high
     - FFT over whole 40 ns common periods, rectangular window, after settling
     - ``tests/test_twotone.py`` (pytest): a cubic through ``rfmeas.twotone.iip3`` with the
       bench's tone plan
     - the cubic's two-tone reading within 0.0001 dB at both centres; a one-beat window is
       refused
     - passes
   * - R6
     - ss_hot: the source read at about 317 K, NF 0.27 dB low
     - medium
     - the bench proves its source temperature
     - ``tests/test_pad.py`` (pytest): a 6 dB pad through the noise bench's own port and post
       script at 16.85, 105 and -40 C
     - F = 1 + (L - 1) T/290 within 0.0001 dB at each temperature
     - passes
   * - case 1
     - a long-channel Cmos detunes and damps the tank; the quasi-static model hides it
     - medium
     - Cmos of short channels (40 fingers of 1.795 um since it was drawn), source and drain
       grounded; Rcg at each corner's value
     - rows cmos_channel and cmos_rcg (run); ``blk_cmos_channel`` (blocks)
     - cmos_channel least 99.44 % (ss_hot); cmos_rcg 1.12 (ss_hot) to 1.31 (x_ff_high_hv_cold),
       on the drawn cell's extraction
     - fixed
   * - F1
     - ss MOS, low R and C, 1.62 V, 105 C: bias 23.9 mA, M1 in triode, gain 11.93 dB, NF 6.3 dB
     - high
     - cascode, follower and sinks sized for current density there; vcas from a replica stack;
       the cascode an lvt device at first, nfet_01v8 since F21, M1 keeping 0.15 V where the supply
       clips vcas; the crossing kept as corner x_ss_low_lv_hot
     - every row at x_ss_low_lv_hot and fb_headroom at every corner (run);
       ``blk_input_fb_vcas``, ``blk_bias_op`` (blocks)
     - x_ss_low_lv_hot: gain 14.47 / 15.12 dB, NF 4.97 / 4.96 dB, fb_headroom 0.17 V (the row's
       least). M1's Vds - Vdsat 0.15 V, M2's 0.88 V, the output sink's 0.15 V, supply current
       23.2 mA (``blk_input_fb_vcas``, every block a schematic); vcas clipped at 1.52 V (pending)
     - fixed
   * - F2
     - ff MOS, high R and C, 1.98 V, -40 C, band 1: code 00 reads IIP3 -12.43 dBm
     - high
     - the search judges every row and prints IIP3 for each code; the follower's floor held at
       every corner's own code
     - the trim search (trim); row fb_floor at every corner at its own code (run, grid)
     - at x_ff_high_hv_cold band 1 IIP3 -7.27 dBm at code 00 and -7.24 dBm at 11 (the search's
       10 ps steps); the iip3 row -7.22 dBm there. fb_floor least 1.53 (x_ff_high_lv_cold band 1,
       code 11, with band 1's base sink at 50 units); 1.39 at code 00 there, which the search
       refuses
     - row fixed; the rule at the input's own 1 dB point and code 00 still open (pending)
   * - F3
     - ss_hot band 0: M1's gate resistance in neither netlist, NF about 0.2 dB low; Rcg held at
       its ss value
     - high
     - M1's fingers contacted at both ends; Rg1 2.63 ohm from the drawn geometry (64 fingers)
       between g1 and g1m; Rcg at each corner's value
     - noise at ss_hot with Rg1; iip3 at ff_cold (run)
     - NF at ss_hot 4.99 / 4.95 dB; Rg1 and the bond wires 0.07 of F-1 at tt (shares); IIP3 at
       ff_cold 3.62 / -0.36 dBm
     - fixed
   * - F4
     - the loop row can't break the loop inside a drawn core; 21.6 pF Cin's bottom plate on
       rfin
     - medium
     - g1m a port of the core, the loop broken between g1 and g1m; Cin 7.3 pF
     - row loop_pm (Tian, 50 ohm port) and stretch row loop_pm_open, every corner (run, grid)
     - loop_pm least 120.4 degrees (ff_cold band 1); no crossover (180) at tt and other
       corners. Port open: 32.87 degrees at least (ss_cold band 1, run) to 47.5; 31.42 over the
       grid (x_ss_high_hv_cold band 1, grid loops)
     - fixed; port-open margin under 45 (stretch, pending)
   * - F5
     - ff_cold band 0: the tank's current returns through an ideal supply; peak about 8.5 %
       with 20 pF of decoupling
     - high
     - 0.15 nF of MOS gates and 40 pF of MIM in the core, behind 1 ohm from vdd on the core's rail
       vdd_tank, where the coil returns (F27); 1 nH, 0.1 ohm bond wires in every bench
     - every row with the bond wires; row supply_q (run)
     - peak's worst 5.33 % (ss_hot band 0); supply_q 2.03 (ss_hot) to 2.79
       (x_ss_low_lv_cold)
     - fixed
   * - F6
     - every row: no wire loads on the schematics
     - medium
     - a labelled capacitor per net on each schematic leaf; the drawn blocks by extraction, and
       the wires between blocks from the floorplan in the top level (``make floorplan``)
     - every row, loads in (run); ``tests/test_floorplan.py`` (pytest)
     - every locked row met at every corner (README, Results)
     - fixed
   * - F7
     - LVS of the drawn core refuses Rcg, an ideal resistor
     - medium
     - Cmos with Rcg in lna_cmos, a schematic leaf beside the core; drawn since, with Rcg and Rpo
       in design/cmos_loss.spice beside it (F26)
     - rows cmos_rcg (run); LVS of lna_core (core)
     - cmos_rcg 1.12-1.31; LVS of lna_core and lna_cmos match
     - fixed
   * - F8
     - block benches name the kit's path and reach other corners by editing
     - low
     - block benches are benches of the configuration; .ci/run takes the kit from PDK_ROOT
     - each block bench at x_ss_low_lv_hot (blocks); ``tests/test_no_install_path.py`` (pytest)
     - all eleven block benches ran there on 2026-12-24 (for example the bias's own current 0.35 mA, the
       output follower -1.67 dB, its intercept +20.7 dBm at -10 dBm, the decode's 16 vectors
       with no error); no committed file names an install path
     - fixed
   * - F9
     - no row of the main function at typical alone
     - low
     - the locked row gain_typical
     - the row (run)
     - 15.93 / 16.64 dB at tt
     - fixed
   * - F10
     - every process's best code at an end of the range; S11 -8.37 dB over mismatch at ss_hot
     - medium
     - the bias's reference pair enlarged (F14); none for the range: Re Zin goes with the
       resistor corner and the trim moves only 1/gm_fb, about 13 % of Rf'
     - the trim search (trim); row s11_mismatch_worst, 60 samples at ss_hot (run)
     - best codes tt 00, ss high 11, ff low 00, ss typical 11, ss low 00, ff high 11: all six at
       an end. s11_mismatch_worst -9.22 dB (ss_hot band 0, sample 6)
     - S11 row fixed; trim range open (pending)
   * - F11
     - ss MOS, low passives, 1.98 V, -40 C, band 0: peak 6.23 % on the extraction; 30 of 32
       grid points met
     - high
     - ``make crossings`` runs the 16-point grid and tt; its worst points and the earlier misses
       kept as corners (x_ss_low_hv_cold, x_ff_high_lv_hot, x_ff_high_lv_cold, and four more);
       the peak's spread narrowed (F16)
     - the grid's table (grid); every row at the kept corners (run)
     - every row met at all 17 points, both bands, on both netlists and both supplies; worst: gain
       14.40 dB, S11 -9.36 dB, peak 5.41 % (each on the stiff supply), NF 5.00 dB, K 5.96, peak on
       the silicon estimate 5.25 %, S11 there -9.20 dB
     - fixed
   * - F12
     - ff_cold band 0: the tank centred on the extraction's MIM plate overlap; 7.18 % with it
       removed (7.74 % at F11's point)
     - high
     - ``make extract`` and the silicon bench write the extraction less the signal MIMs'
       plate-to-plate capacitance (``scripts/silicon.py``); rows peak_silicon and s11_silicon
       at every corner; the tank centred on both netlists' span
     - rows peak_silicon and s11_silicon (run, grid); ``tests/test_silicon.py`` (pytest)
     - peak_silicon worst 5.25 % and s11_silicon -9.20 dB (ff_cold band 0); removed: 44 fF
       beside Csw, 69 fF beside Cc, 318 fF beside Cin
     - fixed; the 'tool:' row stays open with this check standing in
   * - F13
     - ff MOS, high passives, 1.62 V, 105 C, band 0: NF 5.53 dB
     - high
     - the output sink degenerated by 59 ohm, the follower 32 fingers at 2.4 mA; M1 64 fingers
       at 8.1 mA; Rf 294 ohm (Rs/Rf' lower)
     - noise at the grid's worst point with shares (grid, shares)
     - 4.60 dB there on 2026-12-24 (shares: input stage 1.32, feedback 0.20, output 0.17,
       against 1.64, 0.24, 0.44); the grid's worst 4.99 dB (ss_hot band 0; 5.00 dB on the stiff
       supply)
     - fixed; output share 0.11 at tt against 0.08 (pending)
   * - F14
     - ss_hot band 0, 60 samples on seed 7: S11 -7.64 dB
     - high
     - the spread traced to the bias's reference pair (held to nominal, sigma 0.44 -> 0.09 dB;
       the core's replicas held, 0.47 dB): the pair on 14 times the gate area at a third of the
       current; then the replicas of more fingers inside their devices' arrays (Mrep four of M1's
       fingers, Mref two sink units; S11 sigma at ss_hot band 0 0.194 -> 0.174 dB on the default
       seed, 0.175 -> 0.141 dB on seed 7, runs before the merge); ``mult`` equal to ``m`` on the joined
       extraction's lines
     - row s11_mismatch_worst over 60 samples (run); seed 7; ``tests/test_merge_fingers.py``
       (pytest)
     - -9.22 dB (default seed, ss_hot band 0; seed 7 read -9.12 dB on 2026-12-24); the locked
       s11_mismatch row -18.09 dB at tt
     - fixed
   * - F15
     - tt band 1: power 27.88 mW against 28
     - medium
     - the bias block's own current 0.47 -> 0.24 mA at tt; the output follower 2.4 mA
     - row power (run)
     - 24.52 / 25.40 mW at tt (the replicas' 0.5 mA included)
     - fixed
   * - F16
     - the peak budget can't close as written: 6.7-7 % at the crossings
     - high
     - Cc one 28 um unit as the loop's lead; Rf 294 ohm; the bias's gm1 drift at low resistors
       cut (F14's pair); the tank centred on the midpoint of the grid's span over both netlists
     - the grid on both netlists (grid)
     - band 0 -5.41 to +5.25 % over both netlists and both supplies (10.66 %, midpoint -0.08 %);
       band 1 -3.21 to +2.51 %; the temperature and supply spans were split on 2026-12-24 (0.80 /
       0.82 % and 0.46 / 0.47 %)
     - fixed; junctions and overlaps on tank 0.12 of C0 against 0.05 (pending)
   * - F17
     - the model had no rails: its 1 dB row starts 0.3 dB down
     - medium
     - the model (``model/``) carries the bond wires and the core's decoupling; its figures are
       its named elements', taken from block runs at each corner
     - row model at every corner (run); fault wire_load_typo (run); ``tests/test_model.py``
       (pytest)
     - gain_error_db at most 0.02 dB (ff_cold band 0); the fault fails the row, as it must
     - fixed
   * - F18
     - the power-down current read the bench's DC block: 4-6 uA after 1 us
     - medium
     - the leakage row: the vdd pin's current less what leaves through out and ibias, over
       5-6 us after a supply ramp with pd high; pd's release as a start-up row
     - rows pd_leak and pd_wake (run); fault pd_sink_tied_on (run)
     - pd_leak at most 0.08 uA (x_ff_high_lv_hot); pd_wake 0.9998-1.0000; the fault fails
       pd_leak, as it must
     - fixed
   * - F19
     - the follower's floor left no current to move to M1
     - medium
     - M1 at 8.1 mA, the follower at its floor, the bias 0.24 mA
     - fb_floor (run, grid); the noise shares (shares); the power row (run)
     - fb_floor least 1.53 (x_ff_high_lv_cold band 1); feedback share 0.18 at tt; power 25.40 mW
     - fixed
   * - F20
     - the flow's rows judged a decode that the amplifier does not simulate
     - medium
     - rtl/lna_ctrl.sv through the kit's stock OpenROAD flow on sky130hd (``make ctrl``), its
       final netlist typed out in SPICE with the flow's extracted wires as the
       ``lna_ctrl`` that every bench simulates (signoff's rebuilt check fails a stale copy); the
       SDC with 2 ns on every path, the outputs' real loads from the extracted core and a 5 %
       derate; a transistor row on the drivers into the real gates; the RTL's self-checking bench
       and reset test; planted slips in the RTL
     - rows ctrl_rtl_* (RTL bench, reset test, lint), ctrl_setup_slow, ctrl_setup_slow_hot,
       ctrl_setup_fast, ctrl_unconstrained, ctrl_drv, ctrl_drc, ctrl_antenna, ctrl_magic_drc,
       ctrl_lvs (the flow's bench), ctrl_delay, ctrl_level_high, ctrl_level_low (transistors, at
       ss_hot, ss_cold and ff_cold) (run); rebuilt (run); faults ctrl_trim_ignores_pd and
       band_decode_inverted, now a slip in the RTL built through the flow (run);
       ``tests/test_ctrl_truth.py``, ``tests/test_ctrl_spice.py`` (pytest)
     - setup slack 0.14 ns at the kit's ss view at 1.60 V and -40 C, 0.53 ns at ss 1.60 V 100 C,
       1.38 ns at ff 1.95 V -40 C (least delays 0.78, 0.73 and 0.25 ns), with the floorplan's
       wires in the SDC's loads (sw 0.53 pF); 0 unconstrained, 0 slew/cap/fanout, 0 router DRC, 0
       Magic DRC, 0 antenna nets, LVS matches; RTL 0 failures over 16 vectors, 0 unknown outputs;
       transistors: worst edge 1.55 ns (ss_cold), levels within 0.13 mV of the rails; both faults
       fail their rows (run)
     - fixed
   * - F21
     - the cascode M2 and its replica M2R on nfet_01v8_lvt; the specification names nfet_01v8
       for the input stage
     - high
     - both on nfet_01v8 (the schematics, the core's size table, the bench that saves M2's
       operating point); the core redrawn, the XOR against the lvt core one polygon (M2's lvt
       implant, 113 um2); the band-1 base sink grown from 48 to 50 units when the follower's floor
       fell under 1.5 (notes/lna_feedback-band1-floor-drawn.md); trim and centring renewed
     - every row (run); the grid on both netlists (grid); blk_bias_op and blk_input_fb_vcas at
       x_ss_low_lv_hot (blocks)
     - NF 4.99 dB at worst (ss_hot band 0; 4.94 with lvt); M1 0.15 V over Vdsat at
       x_ss_low_lv_hot (0.23 with lvt), vcas 1.52 V; IIP3 -8.38 dBm at worst (ss_cold band 1,
       with the drawn follower); S11 -9.44 dB, peak 5.33 %, gain 14.47 dB at worst (grid, bond
       wires)
     - fixed
   * - F22
     - CI 26 min with the two-tone transient 88 of its 208 CPU-minutes; band 2 adds half of
       every per-band row; a 20 ns window is no common period of the tones
     - medium
     - the iip3 row on 200 ns of settling from the operating point and one 40 ns common period,
       as the trim search's; the trim_table row at the seven corners where the codes are decided;
       the five sign-offs side by side (make -j6)
     - the iip3 comparison at tt, ss_cold and ff_cold, both bands, long against short
       (notes/iip3-short-transient.md); CI's time on a clean clone (ci)
     - short against long within 0.003 dB at all six points (-6.038 against -6.041 dBm at ss_cold
       band 1), 48 s of CPU a run against 230 s; CI's time in the closing note of this issue
     - fixed
   * - F23
     - the benches compute the centre as 1.85 GHz + 0.6 GHz x band, so band 2 would read 3.05 GHz;
       no whole period of band 2's tones in either window
     - medium
     - not built in this issue: the third band's issue (one table of centres, windows of 40,
       40 and 200 ns)
     - none yet (pending: review_f23)
     - -
     - open
   * - F24
     - the spiral's substrate path detunes the tank by about 3.8 % over temperature and costs about
       2 dB of gain
     - high
     - not built in this issue: the on-chip coil's issue (a patterned ground shield, budgeted first)
     - none yet (pending: review_f24)
     - -
     - open
   * - F25
     - the bias array as planned left out PG4 and PF2: i_g1 25 % low, i_fb halved
     - high
     - layout/lna_bias.tcl reads the mirror's devices from the netlist (every 5 x 2 um pfet on
       vpb and vdd) and stops unless they are 640 fingers; one common-centroid array; PN kept
       outside at its 4 um fingers; the block's row on the outputs' ratios
     - signoff run signoff/lna_bias.toml (bias): LVS, the row bias_ratio at tt, ss_hot and
       ff_cold, the planted fault lna_bias_ifb_pair_open
     - LVS 46 devices and 9 ports match; i_g1 : i_fb : i_out : ibias 10.976 : 1.995 : 1.996 :
       0.999 of PA1 at tt, worst error 0.34 % (ss_hot) against 1 %; the fault fails LVS
     - fixed
   * - F26
     - moving Rcg out of the drawn lna_cmos leaves Rpo behind, the cmos rows read Rpo alone
       (rcg_cover 0.20), and the extraction renames the nodes they read
     - medium
     - Rcg and Rpo together in design/cmos_loss.spice, which the top level and benches/cmos.sp
       use; lna_cmos's port at the gate; the cmos bench reads the deck's own nets and a kit device
       of Cmos's geometry for the channel
     - rows cmos_channel and cmos_rcg on the extraction (run); signoff run signoff/lna_cmos.toml
       (cmos)
     - cmos_channel 99.44 % at least (ss_hot), cmos_rcg 1.12-1.31 (1.21 at tt); cmos_cap 627.4 fF
       at tt, 619.3-634.2 fF over the block's corners
     - fixed
   * - F27
     - stiff supply at the pins, ss_hot band 0: peak -6.20 %
     - low
     - coil, Rq, Rsd, Mfb on the core's rail vdd_tank behind Rdec; Rq 385 ohm, Csw 22.1 um
     - rows \*_stiff (run, grid)
     - peak 5.41 % stiff, 5.33 % bond wires
     - fixed

The planted layout faults ``mrep_finger_width`` (the replica drawn at another finger width) and
``lna_bias_ifb_pair_open`` (one i_fb finger pair's drain off its bus) fail LVS in the core's and
the bias's runs, as they must; the planted faults ``no_startup``, ``band_decode_inverted``,
``pd_sink_tied_on`` and ``wire_load_typo`` fail their rows in the run (``no_startup`` and
``pd_sink_tied_on`` are slips in the drawn bias, whose build draws and extracts it again).
