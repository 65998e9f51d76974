Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases by hand from the kit's model files and reported only faults they could show.
A second reading of the plan added case H1, and a review of the first design on transistors added cases L1 to L4.
Each finding below has its failing case, its severity, the fix taken into the design, and the bench or run that covers it.
No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Switching the mirror devices themselves: a one-cycle pulse at -80 nA keeps 40 to 70 fC of channel charge, 1.8 to 3 nA of error, and the error depends on pulse length.
     - blocks conversion and model agreement
     - Mirror devices always on, output and dump cascodes for each source, switches at the cascodes' sources.
     - bench pulse (1, 2, 5 and 8 cycle pulses, own row pulse_charge at every corner), bench conv at -80 and +80 nA
   * - R2
     - Loop crossover next to the folding pole at ss_cold, and gm*R_ISO near 1 at ff_hot with the first tail current.
     - blocks ota_phase_margin
     - C_S = 2 pF from SUM to VSS, tail 3.3 uA for gm*R_ISO >= 2 at 65 kOhm.
     - bench ota at every corner (margin, mid-band loop gain, crossover), crossing runs in doc/review_runs.md
   * - R3
     - Reconstruction reading D as 0/1 gives 62.5 nA at zero input.
     - blocks conversion
     - D counts +1 high and -1 low, so the sum is 2*n1 - N.
     - tests/test_reconstruct.py (patterns 1100, 11110, 00001, sign-swapped, empty, truncated, garbled)
   * - R4
     - Below -Iref D stays low, no window opens and the 4095-cycle close never runs.
     - out of range, no flag
     - The counter counts cycles since its window opened, or since reset or the last over-range when none is open, and reports over-range with D's level after 4095 cycles without a closing edge.
     - bench logic (cases with D held low and held high for 5000 cycles, edges one cycle before and after the count runs out, model inputs of -140 and +131 nA), row logic_bench; bench model (inputs of +-130, +-150 and +-200 nA give over-range with D's sign and no window)
   * - R5
     - A reset decision flip-flop saturates the integrator and drags the electrode for about 46 ms.
     - breaks electrode hold
     - The decision flip-flop has RESET_B tied to VDDD; RSTN clears the counter only, and its stored previous D resets high.
     - bench conv_rstn at +80 nA, tt: the transistor loop's D drives the counter's RTL in Icarus with RSTN low for 250 cycles (1 ms) from cycle 128, in mid-window; own rows reset_electrode (WE moves less than 1 mV from RSTN's fall to the close of the next window) and reset_window (that window within 4 nA). Bench logic, reset case: the model's D at 23.7 nA with the same pulse, windows after the release against the reference, no window on the first edge after reset; row logic_reset counts unknown outputs.
   * - R6
     - Imbalance budget missed the kit's sigma(beta) and absolute sigma(W) terms and the rise of gm/ID at -40 C.
     - blocks iref_imbalance
     - Shared bias leg, every mirror device as eight or more separately instanced series segments, WL >= 250 um2, systematic <= 0.5 nA.
     - bench iref, 30 samples at every corner; 300 samples at every corner (make iref300), in doc/review_runs.md
   * - R7
     - Starting SUM at VINT charges the 5 nF electrode by the OTA offset, 2.5 nA per mV in the first window.
     - costs accuracy
     - Each loop run first solves the instance's own integrator in unity gain, with a bench resistor from OUT to SUM and the OTA's current cancelled, and starts SUM there. The first design used a unity-gain copy of the integrator, whose own mismatch draw kept the loop benches from running samples.
     - ostium/transient.py (find_equilibrium), benches/loop_start.spice; bench conv_leadin, windows after 64 and 900 lead-in cycles of one run (make leadin), both 0.0000 nA at tt, recorded in doc/review_runs.md; make loopspread, whose script fails a mismatch sample whose rebuilt current lies more than one integrator step from its charge balance (V5)
   * - R8
     - R_ISO range ignored rhigh's temperature coefficient: 65 kOhm at ff_hot, 144 kOhm at ss_cold.
     - costs margin
     - The OTA is sized at 65 kOhm.
     - bench ota at ff_hot and ss_cold
   * - R9
     - The whole 2048-cycle conversion may not fit the run-time limit.
     - blocks conversion_full
     - The simulator's rate is measured and recorded; the whole conversion did not fit 20 minutes of one thread, so the rate was raised (L1) and its bench runs under patience 3.
     - cycles a minute printed by every loop run; the whole conversion took about 48 minutes of one thread at 45 cycles a minute (doc/review_runs.md); row conversion_full
   * - R10
     - INL stretch misses on the plan's own numbers (0.26 nA against 0.2 nA).
     - stretch only
     - None to the limit; INL is taken from the mean of 16 conversions at each input.
     - bench model, row inl (stretch) at every corner, 101 inputs over +-100 nA. The model holds no charge error per steered pulse, so the bow that this finding names is estimated in doc/datasheet.md, not simulated.
   * - H1
     - Hold path from the decision flip-flop to the window counter: D launched 0.2 ns after CLK and a counter clock tree of 0.3 ns lets the stored previous D take the new value on the same edge, so rising edges are missed. Icarus has no such skew and the flow sees D only as an input port.
     - windows fail to open or close
     - The counter must capture D on the falling CLK edge before any other use, or constrain D's minimum input delay with the real clock latency.
     - rtl/window_counter.sv captures D on the falling edge; bench logic launches D 1 ns after each rising edge; flow/constraint.sdc gives D the fast Liberty's clock-to-Q of sg13g2_dfrbpq_1 as its minimum input delay and 100 ns as its maximum, row hold_slack
   * - L1
     - The loop transient ran at 20 to 33 cycles a minute, so the whole 2048-cycle conversion needed about 75 minutes of one thread against signoff's 30-minute run limit, and CI took 46 minutes without it.
     - blocks conversion_full
     - The first attempt uses a 1 fC charge tolerance, which gave the same windows as 0.1 fC at tt; a run stops once its windows have closed; the conversion's bench gets patience 3.
     - option study in doc/review_runs.md; cycles_per_minute, time_points and simulator_seconds printed by every loop run; row conversion_full
   * - L2
     - Large or rejected time steps flip the decision flip-flop: with reltol 1e-3 Q fell with CLK low, and even at the tight tolerances D changed twice in 400 cycles away from a clock edge, so a run can look plausible and be wrong.
     - corrupts any loop result
     - Every loop run checks that D changes only within 100 ns after a rising CLK edge, runs a flipped stretch again with the next tighter attempt, prints stray_d_changes and flip_reruns, and fails if a stray change is left.
     - tests/test_transient.py (changes at a falling edge, in mid-cycle and past the delay fail; a flipped stretch is run again; a flip at every attempt fails); every conv, conv_full and power run
   * - L3
     - Hysteresis spread: Delta mean - 3 sigma near 59 mV at ss_cold in a 30-sample run, against the 60 mV bound, and 12 of those 30 runs failed in the cmp bench.
     - blocks hysteresis under mismatch
     - Load devices 5 um long (diodes 0.3/5, cross-coupled 2 x 0.65/5 a side), input pair 2 x 1.2/5 a side drawn A B B A; the cmp bench holds CLK low, draws ICMP from a bench sink and runs the triangle at a 0.1 fC charge tolerance, so every sample runs.
     - own row hysteresis_spread (30 samples at every corner, mean +- 3 sigma in 60 to 150 mV) on the extracted comparator
   * - L4
     - Reference gain: Iref's absolute value had a sigma of 0.88 % at tt over 30 samples, mostly from the single unit that set the PMOS reference leg, and the IP has no trim.
     - gain error up to 2 nA at 80 nA
     - The leg that sets Iref is two separately instanced 4/96 um units; sigma 0.33 % at tt and 0.35 % at ss_cold.
     - own row reference_gain (30 samples at every corner, mean +- 3 sigma within +-2 %)

Review of the signed-off channel
--------------------------------

Before the channel is drawn whole, the signed-off channel was taken to the limits that a gas-safety chip will reach: beyond full scale and back, at other electrode potentials, and under mismatch on the transistor loop itself.
The same review held the model against what the benches measure, and the order of CI's runs against CI's time.
The runs named below are recorded in doc/review_runs.md, and the figures of CI's own runs are in README.md.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Overload on transistors: +-150 nA for 200 cycles, back to +-50 nA, through the 5 nF sensor and R_ISO. The step reaches SUM with R_ISO times C_sensor, 0.33 to 0.73 ms, so the integrator leaves its band only at ff_hot, and the electrode gives back 30 to 50 pC of overload charge in the first window after the return, which then reads 11 to 36 nA beyond the base current although the loop counts what R_ISO delivers within 0.4 nA.
     - readings after any input step follow the sensor network
     - None in the loop, because R_ISO and the sensor are specified. The datasheet gives the settling, and the first window is held against the current that R_ISO delivered in it. A review run at +-300 nA takes the integrator out of its band at tt and ss_cold as well.
     - bench overload, own rows overload_window (every corner, +-150 nA) and overload_hold (ff_hot, D holds while OUT is out of its band); make overload300
   * - S2
     - Electrode potential: VINT was 1.5 V in every bench. At VINT = 1.0 V the OTA's gain at OUT = VINT - 0.6 V fell to 46 to 55 dB, because the output cascode meets the folding node, which the integrator's own bias holds at 0.37 to 0.41 V. At 2.2 V the comparator bench fails at ss_cold.
     - limits the sensors the channel can bias
     - None to the drawn cells: the range is stated as 1.1 to 2.0 V, where every block row holds at every corner. Inside it some devices reach vds = vdsat at one corner (make headroom): the integrator's output cascode at 1.13 V and the sink cascode at 1.14 V at the low end, and at ss_cold the source cascode at 1.88 V and the comparator's tail at 1.92 V (INN at VINT + 0.5 V) or 1.98 V (at balance) at the high end. A cascode or tail just out of saturation still passes its current, and the rows at both ends hold. A change to the bias block would move only the switch cascodes, which bind after the integrator at the low end and beside the comparator at the high end.
     - VINT a parameter of every bench; own rows vint_* at 1.1 and 2.0 V on iref, ota and cmp at every corner, the mismatch rows with 30 samples (V4); make vint (loop at both ends); make headroom
   * - S3
     - Loop under mismatch: the unity-gain copy of the integrator that set SUM's start took a mismatch draw of its own, so the loop benches ran no samples and the conversion's offset and gain spread were the model's alone. The charge balance used a nominal 2.5 pF, which carries up to 0.09 nA at ss_cold and ff_hot.
     - spread figures of the model alone
     - The loop starts from its own instance in unity gain, with the OTA's current cancelled. The balance takes Cint and the capacitance at SUM from a bench on the whole core (benches/model/capacitances.sp), on the same netlist and corner, so the capacitance at SUM holds R_ISO's body, the switch_pair's drains and the wire load; it adds the SUM term and prints its remaining bound.
     - tests/test_transient.py (corner Cint recovers a current that 2.5 pF misses by more than 0.005 nA); make loopspread against the spread bench, which also fails a sample whose rebuilt current lies more than one integrator step from its balance (V5)
   * - S4
     - The model held no charge per steered pulse, so its INL was window quantisation alone and the datasheet's bow was a hand estimate. It also had no load at OUT, its OTA offset was taken at balance only, and its comparator delay came from a step and not from the loop's ramp.
     - model figures miss measured errors
     - The pulse bench's charges enter SUM at the edge that closes each pulse; the passives bench measures the load at OUT, the OTA's even-order term and the comparator's delay on a 40 mV/us ramp.
     - bench model at every corner (INL with the pulse charge), tests/test_model.py
   * - S5
     - The agreement row compares one window's current, which hardly depends on Delta, the delay or the OTA. Counted, the changes of D in that window were 97 on the transistors and 123 in the model at 0 nA (26.8 %).
     - model dynamics unchecked
     - The mends of S4. The count then agrees within 4.1 %.
     - own row toggle_agreement (at most 10 % at -80, 0 and +80 nA, tt)
   * - S6
     - CI order: signoff starts a configuration's runs in the order of its rows, and the nine conversion runs come before the whole conversion, which waited some 14 minutes for a free slot and then set CI's length.
     - CI time
     - The converter's run gets ten slots, so the whole conversion starts with the first runs; its bench's time limit is 40 minutes times the patience of 3.
     - Makefile (OSTIUM_SLOTS); the clean-clone CI time in README.md
   * - S7
     - The datasheet put over-range exactly beyond +-125 nA, not at the steered Iref, and held the electrode throughout, even with supplies out of range.
     - misleads a host
     - Both stated as the circuit behaves.
     - datasheet, Operating conditions, Overload and recovery

Review of the channel's limits
------------------------------

The overload, electrode-range, loop-spread and model work above was read again against the code, benches and documents, by hand and with no simulation.
Five faults were shown, each with its failing case, and the fixes below came with the bias and R_ISO drawn.
The runs named here are recorded in doc/review_runs.md.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - +200 nA held at tt: once OUT is at its rail, SUM is no longer held and the electrode climbs at (Iin - Iref)/C_sensor, 15 mV/ms (35 mV/ms at 300 nA). After the return the charge leaves only at Iref less the base current, so D stays held for milliseconds, and a window opening five R_ISO·C_sensor after the return, as the datasheet advised, reads several nA high.
     - wrong readings after a gas event
     - The model clips OUT at the swing measured by its passives bench, so its electrode drifts beyond Iref. The datasheet states the drift and times the first right reading from the first change of D after the return.
     - make overload_long (+-300 nA for 1000 cycles at tt on the transistor loop and on the model; the model's +-200 nA for 4096 cycles at VINT 1.1 and 2.0 V at every corner), recorded in doc/review_runs.md; tests/test_overload.py (drift at the rail), tests/test_model.py (clipped OUT)
   * - V2
     - The overload's balance and the delivered-current reference both covered only the first window after the return, so charge lost while OUT was at its rail (through a junction, say) would only delay the loop and both figures would still read the base current.
     - claim unbacked
     - The overload bench also balances the charge from the last rising edge of D before the step to the close of that window, against the mean applied input over the span.
     - own row overload_span (every corner, +-150 nA, within 0.12 nA); tests/test_overload.py (span, mean input, balance with the electrode's charge)
   * - V3
     - The agreement bench drew seeded input noise on its model side against a noiseless transistor transient; a 15 uV change of drift moved the model's count of changes of D at 0 nA by 10.
     - toggle row rests on one noise seed
     - The agreement bench runs its model side without input noise. Without it the count at 0 nA left 10 %, from a steering delay that the model lacked (about 11 ns from the CLK edge to the switched current at tt), which the passives bench now measures and the model carries.
     - own row toggle_agreement (tt, -80, 0 and +80 nA); tests/test_agreement.py
   * - V4
     - The mismatch rows ran only at VINT 1.5 V, and within the stated range the comparator tail (ss_cold, from 1.92 V), the source cascode (ss_cold, 1.88 V) and the sink cascode (ss_cold, 1.14 V) reach vds = vdsat; the table of those devices came from a script outside the project, and S2 said otherwise.
     - range claim unbacked
     - The imbalance, reference gain, Delta and SUM - VINT rows run with 30 samples at both ends of the range at every corner. The operating point behind the table is a make target, and S2 and the datasheet follow its table.
     - own rows vint_iref_imbalance, vint_reference_gain, vint_hysteresis and vint_electrode_offset (30 samples, every corner, VINT 1.1 and 2.0 V); make headroom (benches/headroom.sp, ostium/headroom.py, tests/test_headroom.py)
   * - V5
     - The start's hazard is the OTA offset (sigma about 1.6 mV, some 4 nA sigma in a first window), but make leadin ran at nominal tt and make loopspread read only the charge balance, which adds the electrode's charge back and so cannot see a wrong start.
     - a wrong start would pass
     - ostium/loopspread.py reads each run's rebuilt current too and fails where it lies more than one integrator step, (Iref + abs(Iin))/N, from the balance.
     - tests/test_loopspread.py (within one step passes, beyond it in either direction fails, the bound grows with the input, a log without the rebuilt current fails); make loopspread

Review of the macro and the array
---------------------------------

The plan for the channel macro and the four-channel array was reviewed before either was built.
Five faults were shown; the macro answers A3 and A5, and A1, A2 and A4 belong to the array, which is not built yet (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - A1
     - A crosstalk bench with the victim at 0 nA cannot see a gain shift: a neighbour at -100 nA toggles as often as one at +100 nA, and the victim reads Iin·δ = 0.
     - blocks the crosstalk row
     - Victim at +100 nA, neighbour at 0 nA against +150 nA; victim at 0 nA at tt for the imbalance path.
     - not built: part of the array (signoff/pending)
   * - A2
     - A charge balance with the nominal 2.5 pF carries up to 0.09 nA at ss_cold and ff_hot, as much as the crosstalk limit.
     - blurs every balance figure
     - The balance takes Cint and the capacitance at SUM of the corner, from the same run, and prints its remaining bound.
     - tests/test_transient.py and every conv run's balance_bound_na (S3); the crosstalk runs' bound is part of the array (signoff/pending)
   * - A3
     - The flat extraction of the macro loses the hierarchical names that the loop's .ic and .nodeset lines use, ngspice then ignores them with a warning, and the ota bench breaks the loop on a net inside the macro.
     - blocks every loop row
     - The benches use the flat names of the extraction, which are the schematic's with a cell's inner nets named x1_n. FB is a pin of the macro, joined to OUT one level up. A loop run fails on ngspice's warning of an .ic or .nodeset on a missing node, and a conv run fails when D is low before the first rising CLK edge, where the latches' initial state sets it high.
     - tests/test_transient.py (the warning pattern against ngspice's own output, a piece and an equilibrium run with an ignored .ic fail, the start level of D); every loop run prints d_start_v; bench ota on the macro at every corner
   * - A4
     - Two chained arrays shift on the same falling edge, and with 0.1 ns of clock skew the receiving array takes the bit just launched.
     - breaks chained read-out
     - A lock-up latch on SDO, transparent while CLK is high, and SDI constrained against that edge.
     - not built: part of the array (signoff/pending)
   * - A5
     - The macro's budget counted the bias as gate area; drawn at the mirror arrays' pitch the bias alone takes about 13,500 um2.
     - costs margin
     - The bias was drawn first and the floorplan set from it; the integrator's bias legs were not shrunk.
     - channel.area_um2 in signoff/channel.toml (32,988 um2, with bias_shared 42,492 um2 against 50,000 um2)
