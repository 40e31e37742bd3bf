Design review
=============

The plan was reviewed before any circuit was built, by reviewers who had only the
requirements and the plan. Each case below was worked by hand against the plan, and the
plan was fixed. A case was raised later against the plan and the benches (the static load). A second
review, the eight rows after it, read the plan, the first-cut schematics and the kit's PCells
and rule deck without simulating any circuit. A third review read the landed design and ran
the model bench with probe decks added (findings on the model, the three rows after that). A
fourth review read the plan for the whole regulator drawn and for Newton operating points,
without simulating (the five rows after that). A fifth review read the landed design with
every block drawn and ran the loop-gain deck twice on the extracted pass stage; it found no
fault that makes the regulator miss its specification (the six rows after that). A sixth
review read the plan for release 2 (power-down and the load-range code) and ran schematic
sketches of the shed tail and of a power-down at the three corners (the six rows after that).
A seventh review read the control logic, its benches, its flow and the measure of the whole
circuit with its logic once they had landed, and ran 15 mutants of ldo_ctrl against
ctrl_bench and ctrl_reset and the flow in a copy (the last five rows).
The last column names the bench or run that now covers each case. Figures quoted here
come from the runs named in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Start-up overshoot. Until vdd exceeds vref + Vsg(mirror) - Vgs(pair) the reference
       side of the amplifier wins, the pass gate sits low and vout follows vdd. With the
       mirror near gm/ID 10 this is 1.36 V at fast_hot, so vout reaches 1.33 to 1.35 V.
     - serious
     - Mirror near weak inversion (gm/ID 20 at tt, 15 at fast_hot, where the device
       cannot reach 18 at a sensible width). The headroom is 1.21 V or less at every
       corner and crossing. The start-up cell also holds the pass gate at vdd until the
       bias runs.
     - ``startup`` at every corner, 1 and 10 mA (peak_v). ``error_amp_op`` prints
       headroom_v at the three corners and the eight crossings. Slow (1 ms) ramp and a
       ramp to 1.62 V at fast_hot, run outside CI (design notes).
   * - A current-sink load on vout at t = 0, with vdd = 0, drives vout below ground and
       drags the pass gate with it through Cc. A short dc_error run then reads a
       still-slewing output.
     - serious
     - The bench load is a sink whose current fades to zero below about 0.3 V and has no
       small-signal conductance near 1.2 V. Only the 9 mA increment is a plain source
       with 1 us edges.
     - ``function`` prints ramp_min_v, the lowest vout during the ramp (-0.04 V or above
       at every corner), held by the row ramp_undershoot. dc_error now starts from a
       Newton operating point and no longer ramps.
   * - The recovery window of the load step reaches into the release, so the release
       overshoot is reported as a failed recovery.
     - moderate
     - The window closes at the start of the release edge, the final value is the 10 mA
       plateau, and the release overshoot is printed as release_mv.
     - Measurement test: settle_us is unchanged when the plateau is lengthened or the
       release overshoot is made large.
   * - A pair gm/ID of 22 S/A is above the weak-inversion ceiling at 110 C.
     - moderate
     - The pair is sized to an inversion coefficient of 0.1 (tt table, L 2 um) instead of
       a gm/ID figure.
     - ``error_amp_op`` prints pair_gm_id and pair_ic at every corner.
   * - The bias-current formula carried a slope factor that the circuit does not have,
       so R was too large and the bandwidth low.
     - moderate
     - I R = (kT/q) ln K with M2's bulk on vss, R near 11.7 kOhm.
       gm_ea = (m/2) ln K/(n_pair R).
     - ``bias_startup`` prints ir_mv beside ut_ln_k_mv. ``loop_gain`` prints ugf_hz.
   * - Supply rejection at 100 kHz is about 20 log(f_u/100 kHz), near 30 dB, below the
       stretch limit at the slow corner.
     - moderate (stretch row)
     - None in the circuit. The stretch row is printed and gates nothing.
     - ``psrr`` at every corner beside ``loop_gain`` at 5 mA.
   * - The linear droop formula leaves out the gate capacitance and a gm_p that rises
       along the step, so a simple model disagrees with the transistors.
     - moderate
     - The loop model ramps its own closed loop, with C1 and with gm_p, gds_p and the
       capacitances scheduled with load from block simulations at 1, 2, 5 and 10 mA.
     - The ``model`` bench prints model_droop_mv and model_release_mv at every corner,
       beside ``load_step``'s droop_mv and release_mv. The design notes compare them (The
       loop model): the model reads 2.4 to 3.2 mV below the transistors.
   * - The mismatch row needs about 360 runs, so a planted fault on it would add minutes
       to CI.
     - note
     - Planted faults aim at short benches.
     - CI run time printed by .ci/run.
   * - A resistor as the static load adds a conductance 1.2 V/iload at the output, which
       damps the loop and hides phase margin. With the resistor in place of the sink, the
       loop_gain bench at ff, 110 C and 1 mA read 61.0 deg and 3.21 MHz against 57.6 deg and
       3.40 MHz with the sink, and at 5 mA the unity-gain frequency fell by 12%, from 3.67 to
       3.23 MHz (one-off run, outside CI).
     - moderate
     - Every bench uses the fading current sink, which has no small-signal conductance near
       1.2 V, in AC and transient alike. The loop model takes no load conductance
       either.
     - Row static_load_conductance: the load's conductance in loop_gain at 1 and 10 mA is at
       most 1 uS (0.62 uS at 10 mA); a resistor would read 833 uS at 1 mA.
   * - Device probes such as @n.x...[ids] stop ngspice on the extracted core, whose netlist
       renumbers devices and splits them one a finger.
     - serious
     - Benches measure at ports and named nets: currents from ammeters in the blocks'
       supply feeds, gm, conductances and the mirror pole from small ac runs at the ports.
     - Every bench of ``signoff run signoff/ldo.toml`` on the extracted core. The design
       notes compare the port figures with the first cut's device probes.
   * - Halving the bias resistor doubles the current at every temperature, so a fault aimed
       at the bandwidth ratio or the start-up current is not caught.
     - serious
     - The bias-resistor fault is aimed at ground_current at tt.
     - The [[fault]] bias_resistor_half of signoff/ldo.toml
       (tests/faults/bias_resistor_half.patch, in the schematic and the drawing alike),
       which must fail ground_current. A one-off ``signoff sim`` of the patched copy at tt
       read 74.3 uA against the limit of 60.
   * - The kit's LU.b passes an N+ shape that only touches the 20 um zone around a tie.
     - serious
     - layout/latchup.py measures every point of N+ active outside an n-well against the
       nearest ptap. ptap1 strips run between the NMOS rows. The wide-metal spacing rules
       are in the kit's deck as specified, and layout/wide_metal.py measures them as well.
     - Rows lu_b_error_amp and lu_b_ptat_bias in signoff/core.toml (benches
       latchup_error_amp and latchup_ptat_bias), and tests/test_latchup.py (25 um reads
       25 um, 15 um reads 15 um, a missing or unreadable GDS fails). Rows
       wide_metal_error_amp and wide_metal_ptat_bias, and tests/test_wide_metal.py.
   * - The kit's PCells leave their fingers apart: bare poly stripes, one Metal1 strip a
       source or drain, and a ThickGateOx shape a unit that breaks TGO.e between units.
     - moderate
     - the layout helpers (layout/rows.py) draw a contacted poly bar and source and drain buses a unit, and one
       ThickGateOx shape an array.
     - drc and lvs of error_amp and ptat_bias in ``signoff run signoff/core.toml``.
   * - The extracted core has one device a finger, so the locked rows take many times the
       schematic's run time.
     - moderate
     - One extracted dc_error and one loop_gain run were timed at tt before the drawn cells
       were moved into signoff/ldo.toml (design notes, The extracted core).
     - CI run time printed by .ci/run.
   * - A Miller-capacitor fault checked by the agreement of model and transistors may pass,
       because the model reads the same netlist.
     - note
     - The fault is checked by the model's own phase margin at 1 mA and by phase_margin
       on loop_gain.
     - The [[fault]]s miller_quarter_model (row model_pm_1ma) and miller_quarter_loop
       (row phase_margin) of signoff/ldo.toml, tests/faults/miller_quarter.patch. A one-off
       ``signoff sim`` of the patched copy at tt read a model phase margin of 32.6 deg at
       1 mA. In that run model_pm also missed (9.2 deg), so the agreement row would have
       caught this fault too.
   * - A swapped gate in a pair unit tests only what LVS already tests.
     - note
     - The layout fault draws a dummy of the pair with its gate on inp, so LVS no longer
       drops it.
     - The [[fault]] of signoff/core.toml, tests/faults/pair_dummy_gate.patch, which must
       fail lvs of error_amp.
   * - M3 and M4 have no well tie when ptat_bias is checked as its own GDS.
     - note
     - ptat_bias draws M3 and M4 in their own n-well, ringed by ntap1.
     - drc and lvs of ptat_bias in ``signoff run signoff/core.toml``.
   * - The model's amplifier misses about 3 deg at crossover. Its mirror pole was read at
       the -3 dB point of the mirror node's voltage, and the droop run had no amplifier
       dynamics. The model's phase margin read 2.9 to 3.6 deg above the transistors'.
     - moderate
     - The model fits a pole and a zero to the amplifier's own transadmittance from 1 kHz
       to 30 MHz, with the reference's 1 kOhm in the block deck, and carries that pole as
       a state in the droop run.
     - model bench (pm_error_deg at each corner, row model_pm). Tests of the fit on
       known transfer functions in tests/test_model.py.
   * - pass_stage's drain capacitance was an artefact of the 20 Ohm gate-wire estimate,
       6.9 to 27.6 pF rising with current.
     - moderate
     - pass_stage is drawn and its estimates are gone, so the block deck drives the gate
       at the port with no resistance in series. c_drain is now 1.2 to 1.4 pF.
     - model bench (c_drain figures it prints).
   * - error_amp_op's mirror pole was set by the bench's 1 kOhm reference node.
     - moderate
     - The replica has a reference of its own and the mirror node is read by current
       injection: 23.3 MHz and 1.73 pF at tt, against 27.5 MHz and 1.46 pF before.
     - ``error_amp_op`` (mirror_pole_mhz, mirror_c_pf).
   * - Drawing pass_stage breaks the Miller fault and pass_op, and leaves unlabelled ports.
     - serious
     - The Miller fault cuts Cc in the drawing and the schematic alike and rebuilds the
       layout. pass_op reads Vsg as v(vdd) - v(gate). pass_stage's vss is the cell's ptap1
       ring, and bias_startup's unused pbias port left the schematic and the top.
     - The faults miller_quarter_model and miller_quarter_loop of signoff/ldo.toml;
       pass_headroom on the extracted pass stage; lvs in ``signoff run signoff/core.toml``.
   * - Pass fingers of 20 to 40 um leave the kit's model range and break LU.a.
     - serious
     - 10 um fingers, 400 in eight units of 50, in four rows with ntap1 strips between
       them.
     - drc of pass_stage in ``signoff run signoff/core.toml``. The run times of the
       extracted regulator are in the design notes.
   * - The Newton state check reused the figure under test, and the guard saw only vout.
     - moderate
     - Every Newton deck checks a bias branch of at least 1 uA, sense below 0.2 V and
       vout within 0.1 V of vref. The guard compares nbias, gate and vout, each on its
       own.
     - rows newton_nbias, newton_gate and newton_vout (bench newton_guard) at each corner,
       at -20 and 110 C.
   * - A flat top extracted as capacitance only would be blind to its wiring, and removing
       the 0.5 Ohm estimate from ldo.spice would leave no bench exercising the Kelvin
       sense.
     - moderate
     - The 0.5 Ohm left ldo.spice for benches/load.spice, between the vout pin and the
       load point, and every bench takes vsense at the load point, so the loop regulates
       across it in every run, the loop-gain break included. The top cell is drawn and
       signoff/top.toml simulates its flat extraction with parasitics = "rc".
     - Rows top_droop and top_output of signoff/top.toml, printed beside droop and
       output_nominal of signoff/ldo.toml and compared in the design notes (The top cell);
       rows top_vdd_path and top_vout_path measure the two 10 mA paths.
   * - A failed Newton falls back silently to gmin stepping, source stepping or a
       transient operating point.
     - note
     - gminsteps=0 and srcsteps=0, and optran with a zero step deselects the transient
       op. A failed Newton stops its deck with an error.
     - CI run time printed by .ci/run; every Newton deck stops on sim_status.
   * - The extracted MOS drop the kit's gate overlap capacitance (pre_layout=0), which
       flatters the worst phase margin by about 2 deg.
     - moderate
     - ``make overlap`` runs loop_gain at fast_hot, 1 mA and 110 C with pre_layout=0 and 1
       and records 58.64 and 56.61 deg. The design notes state the cause; the datasheet
       quotes 56.61 deg as the conservative worst margin.
     - doc/overlap.txt, written by ``make overlap``; the datasheet's loop-gain curve text.
   * - The documents disagreed with the drawing: the datasheet said bias_startup and
       pass_stage were not drawn, and the design notes gave the pass gate as 7.5 pF.
     - moderate
     - Both corrected: every block and the top are drawn, and the pass gate is 3.8 to 4.9 pF
       (model bench and pass_op).
     - doc/datasheet.rst and doc/design_notes.rst (The drawn blocks), read against
       signoff/core.toml and signoff/top.toml.
   * - The running-state check cannot tell dropout, so loop_gain and ugf_temp would give a
       margin on a loop without gain.
     - note
     - loop_gain and ugf_temp stop with a message when the loop gain at low frequency is
       below 40 dB.
     - The stop in benches/loop_gain.sp and benches/ugf_temp.sp, which a trial run with the bound
       set to 100 dB showed to stop; the Newton guard rows.
   * - The Miller fault's patch applied with an offset of 120 lines.
     - note
     - The three fault patches were regenerated against the landed files and apply with no
       offset.
     - The faults checks of signoff/ldo.toml and signoff/core.toml.
   * - The 10 mA path resistance rested on a hand calculation.
     - note
     - scripts/path_resistance.py solves the resistor network of top.toml's rc extraction:
       0.279 Ohm from the vdd pin to the pass device and 0.233 Ohm from it to the vout pin.
     - Rows top_vdd_path and top_vout_path of signoff/top.toml, at most 0.5 Ohm each.
   * - Two values of the bias floor: 13 kOhm in the model, 13.1 kOhm in the state check.
     - note
     - model/blocks.py takes 13.1 kOhm, the bias string's highest resistance, as
       running_state.spice does.
     - The model bench of signoff/ldo.toml.
   * - A wake-up at code 0 is slewed by one tail unit: 3.83 uA moves about 36 pC in 9.4 us
       at slow_cold, and the sketch took 14.85 us from pd against 10 us.
     - serious
     - The tile always wakes at code 3 and steps down after the wake count, one code a
       microsecond. The wakeup bench applies that sequence at code 0 with a count of 150
       cycles (3.0 us) from bias_ok rising.
     - wakeup_settle_idle and wakeup_peak_idle (locked), at every corner; ctrl_bench
       (range_waking and reset_wake: the code stays 3 until ready, then one step a
       microsecond); modes_function, where ldo_ctrl's RTL wakes the extracted regulator into
       code 0 (excursion_mv and ready_margin_us).
   * - A wake-up waited on the 0.14 uA charge chain, so nothing held the pass gate and a rewake
       from 1 V measured a cold start.
     - moderate
     - The ramp capacitor's lower plate is on pd_b, which follows vdd on the ramp and rises
       when pd falls, so sense is kicked within 20 ns of the wake-up.
     - rewake_settle and rewake_peak in signoff/ldo.toml.
   * - Reset powered the regulator down: a tile running on vdd with dvdd absent lost its rail
       when dvdd arrived with rst_n low.
     - serious
     - Every control is active high and rests at 0 V, and reset is the inactive state of the
       logic. On the transistors, dvdd absent or every control low is code 3 and on.
     - startup_settle_nodvdd and startup_peak_nodvdd (dvdd at 0 V), dvdd_loss_restart;
       ctrl_reset (every output known after a reset with every input unknown) and ctrl_bench's
       reset in seven states; reset_excursion_mv in modes_function, where dvdd is lost and
       restored with rst_n low while the regulator runs.
   * - ready knew nothing of vdd.
     - moderate
     - bias_startup makes ok_h, high while the hold is released, pd is low and nbias is up,
       and level_shift brings it down to dvdd as bias_ok. The count runs only while it is
       high.
     - bias_ok_delay in signoff/ldo.toml (bias_ok after the bias runs and before the output
       settles); ctrl_bench (bias_drop_wake, bias_drop_ready, dvdd_first and the ready_settled
       monitor) and its planted fault ctrl_count_hold; ready_margin_us and ready_us in
       modes_function, which brings dvdd first and ramps vdd with en_req high.
   * - Neither level shifter of the plan met its budget: a ratioed pull-up is either weak or
       fast, and a plain latch keeps pd high when dvdd is lost.
     - moderate
     - Cross-coupled shifters with a 0.3/10 um default device on each output, switched by a
       vdd-side detector of dvdd absent whose chain has its gates on dvdd.
     - level_shift_edge and the static-current rows of signoff/core.toml; dvdd_loss_restart
       in signoff/ldo.toml.
   * - The logic could make pd pulses far shorter than any tested.
     - note
     - The logic holds pd for at least 25 cycles (0.5 us). On the transistors, rewake powers
       down for 0.5 us, the shortest pulse the logic makes.
     - rewake_settle and rewake_peak; ctrl_bench (en_pulse, a one-cycle low on en_req, and
       the pd_hold monitor in every scenario).
   * - ctrl_bench passed single-flop synchronisers on en_req, bias_ok and range_req, alone and
       together: its latency windows opened a cycle or more early.
     - moderate
     - The windows now follow the two synchroniser stages from the ports: ready falls 2 to 3
       cycles after en_req or bias_ok, and a new range_timing scenario changes range_req
       4.5 and 3.5 cycles before a step edge, so the agreeing samples decide whether that
       step or the next one takes it.
     - ctrl_bench: the one-flop mutants give 6 (en_req), 34 (bias_ok), 4 (range_req) and 44
       (all three) failures in a copy.
   * - ctrl_bench passed a wake count one cycle short and a step of 51 cycles.
     - moderate
     - ready must come 151 to 152 cycles after bias_ok rises, and steps exactly 50 cycles
       apart.
     - ctrl_bench: 32 failures with the short count, 12 with 51 cycles and 68 with 49.
   * - Nothing checked that every output comes from a flop. A shed made by gates from the
       code passed ctrl_bench and ctrl_reset; on the way from code 2 to 1 it could pass
       through 111 and shed the tail to one unit for an instant.
     - moderate
     - A Yosys synthesis of the RTL counts the output bits not driven straight from a flop.
     - ctrl_outputs_from_flops in signoff/ldo.toml (6 with the gated shed).
   * - modes_function's measure did not check the sequence its figures stand for: with the
       shed levels held low, or with no power-down, it gave the same figures.
     - moderate
     - The measure now fails unless code 0 is reached and left for code 3 while ready is
       high, the whole 9 mA step runs at code 3 with ready high, and pd rises while en_req
       is low.
     - The sequence tests of tests/test_measure.py; modes_function's rows.
   * - A reset during the power-down hold ends pd after 3 to 4 cycles, far shorter than the
       25 cycles tested.
     - note
     - None: reset is the inactive state and wins over the hold. rewake with pd held for
       72 ns settles in 3.99 us at most with a peak of 1.237 V.
     - The run named in the design notes (Control logic), outside CI.

