piano-tank design review table
==============================

Each finding of the design review of the architecture (R1-R6), the case of the second review of
the plan, each finding of the review of the first cut (F1-F10) and of the review of the drawn
core (F11-F20): its failing case, severity, the fix or the reason for none, the test or run that
guards it, and the figure that run printed. The severities of F1-F20 are the reviews'; those of
R1-R6 and the case are this table's.

Runs named below, all on the design as committed with this table (2026-12-24); every run but
pytest, blocks and shares simulates the drawn core extracted (capacitance only) with the other
blocks as schematics:

- **run**: ``signoff run signoff/piano_tank.toml`` (every row at the twelve corners of the
  configuration, and its four planted faults).
- **core**: ``signoff run signoff/lna_core.toml`` (DRC, LVS, extraction, the core's own row and
  its layout fault; SIGNOFF PASS).
- **grid**: ``make crossings`` (ac, noise, sp and the silicon estimate at the 16 crossings of
  the specification's ranges and tt, both bands; ``doc/crossings.md``), and once, on the same
  design, ``signoff sim signoff/crossings.toml follower loop`` and ``... iip3`` at the same 17
  points, both bands (``--samples 0 --at band=0,1``).
- **trim**: ``make trim TRIM_CONFIG=signoff/crossings.toml`` (every code at the 18 corners of the
  crossings configuration; the records in the trim table).
- **seed 7**: ``signoff sim signoff/piano_tank.toml ac --corner ss_hot --samples 60 --at
  band=0,1 --seed 7`` (the second seed of S11 under mismatch, outside CI).
- **blocks**: ``signoff sim signoff/piano_tank.toml BENCH --corner x_ss_low_lv_hot --samples 0``
  for each block bench (``--schematic`` for ``blk_input_fb_vcas``, which reads devices inside the
  core); ``signoff sim signoff/piano_tank.toml tank --samples 0 --at band=0,1`` at every corner.
  These simulate their blocks as schematics.
- **shares**: ``signoff sim signoff/piano_tank.toml noise --corner tt,ss_hot,x_ff_high_lv_hot
  --schematic --at band=0 --samples 0``: the core as its schematic, so that the noise bench
  splits F-1 into the input stage, feedback and tank (on the flat extraction they count as one).
- **sweeps**: ``make sweeps`` (the model's runs; ``doc/sweeps.md``).
- **pytest**: ``python3 -m pytest -q tests`` (part of ``make test``): known-answer cases of the
  measurement code and the model, the netlist, trim-table and silicon-estimate checks.

After the last changes (the replicas of four and two fingers inside their devices' arrays, the
control decode on the flow's cells, Rg1 2.63 ohm), run, core, grid (its ac, noise, sp and
silicon runs), trim, seed 7 and pytest were run again and their figures below are from those
runs; blocks, shares, sweeps, the grid's follower, loop and iip3 runs, and the figures quoted
from them are from the runs before those changes (same day), which the replicas
moved by little where they were run again (the bias block's noise share at tt 0.0024 to 0.0019,
the follower's floor and headroom within 0.002, gain, S11 and peak at tt, ss_hot and ff_cold
within 0.01 dB and 0.01 %).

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
     - tt band 0: input stage 1.02, feedback 0.18, output 0.11, tank 0.037, coil 0.033, Cmos
       0.004, bias 0.002, Rg1 and bond wires 0.073; F-1 1.46 against the restated 1.35 budget.
       ss_hot band 0: input stage 1.47, feedback 0.20, output 0.19. Worst NF 4.94 dB (ss_hot
       band 0) against 5.5
     - row met; budget line missed (pending)
   * - R2
     - one gain budget for both bands: band 0 9-10 dB at ss_hot, or IIP3 under -12 dBm at
       ff_cold band 1
     - high
     - Rq dominates ZL; gain and IIP3 budgeted per band
     - gain at ss_hot and IIP3 at ff_cold, both bands (run)
     - gain at ss_hot 15.29 / 16.78 dB; IIP3 at ff_cold 5.66 / 1.94 dBm. Least gain 14.86 dB
       (x_ss_low_lv_hot band 0), least IIP3 -6.00 dBm (ss_cold band 1; -6.01 the grid's least,
       run before the last changes)
     - fixed
   * - R3
     - ff_cold band 0 with the tank 6 % high: S11 -7.2 dB at 1.80 GHz; the trim can't remove
       reactance
     - high
     - loaded Q 3.3-4.5 by Rq; the tank centred on the grid's span; Rf 294 ohm
     - the trim search's S11 for every code and process (trim); the s11 row's worst frequency
       (run)
     - worst S11 by code 00 / 01 / 10 / 11: tt -18.93 / -18.82 / -18.72 / -18.63 dB; ss, high
       passives -9.47 / -9.52 / -9.57 / -9.62; ff, low -10.18 ... -10.08; ss, typical -19.55 ...
       -19.74; ss, low -10.66 ... -10.55; ff, high -10.97 ... -11.21. Row's worst -9.62 dB
       (ss_hot band 0)
     - row met; trim out of range (pending)
   * - R4
     - band 0 at ss_hot (and ff_cold): peak -6.6 to -6.8 %
     - medium
     - Csw of one 22.2 um unit; fixed capacitance from a MOS gate; the tank centred on the
       grid's span over both netlists (F16)
     - tank bench, f0 of the loaded tank at every corner (blocks); peak row (run)
     - bare tank, band 0: tt -2.98 %, ss_hot -5.94, ss_cold -6.05, ff_cold +0.12,
       x_ss_low_lv_hot +0.49, x_ff_high_hv_cold -6.25 % (the loop moves the gain peak up). Peak
       row's worst 5.18 % (ss_hot band 0)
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
     - Cmos of short channels (40 fingers of 1.98 um), source and drain grounded; Rcg at each
       corner's value
     - rows cmos_channel and cmos_rcg (run); ``blk_cmos_channel`` (blocks)
     - cmos_channel least 99.58 % (ss_hot); cmos_rcg 1.12 (ss_hot) to 1.29 (x_ff_high_hv_cold)
     - fixed
   * - F1
     - ss MOS, low R and C, 1.62 V, 105 C: bias 23.9 mA, M1 in triode, gain 11.93 dB, NF 6.3 dB
     - high
     - cascode, follower and sinks sized for current density there; vcas from a replica stack;
       the cascode an lvt device, so that M1 keeps its margin where the supply clips vcas; the
       crossing kept as corner x_ss_low_lv_hot
     - every row at x_ss_low_lv_hot and fb_headroom at every corner (run);
       ``blk_input_fb_vcas``, ``blk_bias_op`` (blocks)
     - x_ss_low_lv_hot: gain 14.86 / 15.64 dB, NF 4.78 / 4.75 dB, fb_headroom 0.19 V (the row's
       least, also over the grid). M1's Vds - Vdsat 0.23 V, M2's 0.77 V, the output sink's 0.17
       V, supply current 23.1 mA (``blk_input_fb_vcas``, schematic core); vcas clipped at 1.50
       V (pending)
     - fixed
   * - F2
     - ff MOS, high R and C, 1.98 V, -40 C, band 1: code 00 reads IIP3 -12.43 dBm
     - high
     - the search judges every row and prints IIP3 for each code; the follower's floor held at
       every corner's own code
     - the trim search (trim); row fb_floor at every corner at its own code (run, grid)
     - at x_ff_high_hv_cold band 1 IIP3 -4.58 dBm at code 00 and -4.57 dBm at 11 (the search's
       short transient); the iip3 row -4.56 dBm there. fb_floor least 1.53 (x_ff_high_lv_cold
       band 1, code 11); 1.38 at code 00 there, which the search refuses
     - row fixed; the rule at the input's own 1 dB point and code 00 still open (pending)
   * - F3
     - ss_hot band 0: M1's gate resistance in neither netlist, NF about 0.2 dB low; Rcg held at
       its ss value
     - high
     - M1's fingers contacted at both ends; Rg1 2.63 ohm from the drawn geometry (64 fingers)
       between g1 and g1m; Rcg at each corner's value
     - noise at ss_hot with Rg1; iip3 at ff_cold (run)
     - NF at ss_hot 4.94 / 4.87 dB; Rg1 and the bond wires 0.07-0.09 of F-1 (shares); IIP3 at
       ff_cold 5.66 / 1.94 dBm
     - fixed
   * - F4
     - the loop row can't break the loop inside a drawn core; 21.6 pF Cin's bottom plate on
       rfin
     - medium
     - g1m a port of the core, the loop broken between g1 and g1m; Cin 7.3 pF
     - row loop_pm (Tian, 50 ohm port) and stretch row loop_pm_open, every corner (run, grid)
     - loop_pm least 117.6 degrees (x_ss_low_hv_cold band 1); no crossover (180) at tt and
       other corners. Port open: 33.28 degrees (run) and 31.9 (grid, x_ss_high_hv_cold band 1, before the
       last changes)
       to 45.1
     - fixed; port-open margin under 45 (stretch, pending)
   * - F5
     - ff_cold band 0: the tank's current returns through an ideal supply; peak about 8.5 %
       with 20 pF of decoupling
     - high
     - 0.15 nF of MOS gates and 40 pF of MIM behind 1 ohm in the core; 1 nH, 0.1 ohm bond
       wires in every bench
     - every row with the bond wires; row supply_q (run)
     - peak's worst 5.18 % (ss_hot band 0); supply_q 2.06 (x_ff_high_lv_hot) to 2.83
       (x_ss_low_hv_cold)
     - fixed
   * - F6
     - every row: no wire loads on the schematics
     - medium
     - a labelled capacitor per net on each schematic leaf; the drawn blocks by extraction
     - every row, loads in (run)
     - every locked row met at every corner (README, Results)
     - fixed
   * - F7
     - LVS of the drawn core refuses Rcg, an ideal resistor
     - medium
     - Cmos with Rcg in lna_cmos, a schematic leaf beside the core
     - rows cmos_rcg (run); LVS of lna_core (core)
     - cmos_rcg 1.12-1.29; LVS matches
     - fixed
   * - F8
     - block benches name the kit's path and reach other corners by editing
     - low
     - block benches are benches of the configuration; .ci/run takes the kit from PDK_ROOT
     - each block bench at x_ss_low_lv_hot (blocks); ``tests/test_no_install_path.py`` (pytest)
     - all eleven block benches ran there (for example the bias's own current 0.35 mA, the
       output follower -1.67 dB, its intercept +20.7 dBm at -10 dBm, the decode's 16 vectors
       with no error); no committed file names an install path
     - fixed
   * - F9
     - no row of the main function at typical alone
     - low
     - the locked row gain_typical
     - the row (run)
     - 15.91 / 16.76 dB at tt
     - fixed
   * - F10
     - every process's best code at an end of the range; S11 -8.37 dB over mismatch at ss_hot
     - medium
     - the bias's reference pair enlarged (F14); none for the range: Re Zin goes with the
       resistor corner and the trim moves only 1/gm_fb, about 13 % of Rf'
     - the trim search (trim); row s11_mismatch_worst, 60 samples at ss_hot (run)
     - best codes tt 00, ss high 11, ff low 00, ss typical 10, ss low 00, ff high 11: five at an
       end. s11_mismatch_worst -9.15 dB (ss_hot band 0, sample 5)
     - S11 row fixed; trim range open (pending)
   * - F11
     - ss MOS, low passives, 1.98 V, -40 C, band 0: peak 6.23 % on the extraction; 30 of 32
       grid points met
     - high
     - ``make crossings`` runs the 16-point grid and tt; its worst points and the earlier misses
       kept as corners (x_ss_low_hv_cold, x_ff_high_lv_hot, x_ff_high_lv_cold, and four more);
       the peak's spread narrowed (F16)
     - the grid's table (grid); every row at the kept corners (run)
     - every row met at all 17 points, both bands, on both netlists; worst: gain 14.86 dB,
       S11 -9.62 dB, peak 5.18 %, NF 4.94 dB, K 4.65, peak on the silicon estimate 5.10 %, S11
       there -9.26 dB; before the last changes fb_floor 1.53, fb_headroom 0.19 V, loop_pm 117.6 degrees, IIP3 -6.01 dBm
     - fixed
   * - F12
     - ff_cold band 0: the tank centred on the extraction's MIM plate overlap; 7.18 % with it
       removed (7.74 % at F11's point)
     - high
     - ``make extract`` and the silicon bench write the extraction less the signal MIMs'
       plate-to-plate capacitance (``scripts/silicon.py``); rows peak_silicon and s11_silicon
       at every corner; the tank centred on both netlists' span
     - rows peak_silicon and s11_silicon (run, grid); ``tests/test_silicon.py`` (pytest)
     - peak_silicon worst 5.10 % and s11_silicon -9.26 dB (ff_cold band 0); removed: 44 fF
       beside Csw, 69 fF beside Cc, 318 fF beside Cin
     - fixed; the 'tool:' row stays open with this check standing in
   * - F13
     - ff MOS, high passives, 1.62 V, 105 C, band 0: NF 5.53 dB
     - high
     - the output sink degenerated by 59 ohm, the follower 32 fingers at 2.4 mA; M1 64 fingers
       at 8.1 mA; Rf 294 ohm (Rs/Rf' lower)
     - noise at the grid's worst point with shares (grid, shares)
     - 4.60 dB there (shares: input stage 1.32, feedback 0.20, output 0.17, against 1.64, 0.24,
       0.44); the grid's worst 4.94 dB (ss_hot band 0)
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
     - -9.15 dB (default seed) and -9.12 dB (seed 7), ss_hot band 0; the locked s11_mismatch
       row -18.40 dB at tt
     - fixed
   * - F15
     - tt band 1: power 27.88 mW against 28
     - medium
     - the bias block's own current 0.47 -> 0.24 mA at tt; the output follower 2.4 mA
     - row power (run)
     - 24.89 / 25.59 mW at tt (the replicas' 0.5 mA included)
     - fixed
   * - F16
     - the peak budget can't close as written: 6.7-7 % at the crossings
     - high
     - Cc one 28 um unit as the loop's lead; Rf 294 ohm; the bias's gm1 drift at low resistors
       cut (F14's pair); the tank centred on the midpoint of the grid's span over both netlists
     - the grid on both netlists (grid)
     - band 0 -5.18 to +5.10 % (10.28 %, midpoint -0.04 %); temperature span at most 0.80 /
       0.82 %, supply span at most 0.46 / 0.47 % (extraction / silicon); band 1 -2.51 to
       +2.41 %
     - fixed; junctions and overlaps on tank 0.12 of C0 against 0.05 (pending)
   * - F17
     - the model had no rails: its 1 dB row starts 0.3 dB down
     - medium
     - the model (``model/``) carries the bond wires and the core's decoupling; its figures are
       its named elements', taken from block runs at each corner
     - row model at every corner (run); fault wire_load_typo (run); ``tests/test_model.py``
       (pytest)
     - gain_error_db at most 0.042 dB (ff_cold band 0); the fault fails the row, as it must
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
     - fb_floor least 1.53 (x_ff_high_lv_cold band 1); feedback share 0.18 at tt; power 25.59 mW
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
     - setup slack 0.23 ns at the kit's ss view at 1.60 V and -40 C, 0.59 ns at ss 1.60 V 100 C,
       1.41 ns at ff 1.95 V -40 C (least delays 0.80, 0.77 and 0.26 ns); 0 unconstrained, 0
       slew/cap/fanout, 0 router DRC, 0 Magic DRC, 0 antenna nets, LVS matches; RTL 0 failures over
       16 vectors, 0 unknown outputs; transistors: worst edge 1.46 ns (ss_cold), levels within
       0.13 mV of the rails; both faults fail their rows (CI's run)
     - fixed

The planted layout fault ``mrep_finger_width`` (the replica drawn at another finger width) fails
LVS in the core run, as it must; the planted faults ``no_startup``, ``band_decode_inverted``,
``pd_sink_tied_on`` and ``wire_load_typo`` fail their rows in the run.
