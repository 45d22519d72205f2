Design review
=============

The plan was reviewed before design work, a second review of the plan followed later, a third review took the first whole circuit, a fourth took the landing that drew the matching core, a fifth took the landing of the model, the divider's bench and flow, and the datasheet, and a sixth took the plan of the high-side variant before its design work. Each row below is one fault that the reviews showed with a failing case, its severity, the fix that the design carries, and the test, run or row of this tree that covers it. A cover that is not built yet is named by its key in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - CH_FB moves the far end of each Rf line between the outputs at every swap. The charge that the line's capacitance draws through J acts as a conductance of 2 f_chop C_Rf / 3 across Rf and raises the gain by 2 to 5 %, in proportion to f_chop.
     - serious
     - Rf is ten 100 kOhm units in series, which keeps C_Rf near 0.5 pF, and a bridge capacitor of C_Rf/6 across each Rf, inside its swapped leg, returns the charge at the edge.
     - gain and function rows at every corner; ``make ratios`` (dc bench at N = 16 and 32, figures in the design notes); the line capacitance cases of ``tests/test_budget.py``
   * - The same Rf line is a distributed RC in the feedback path and takes 20 to 35 degrees of phase margin at a 0.7 MHz crossover.
     - serious
     - The bridge cancels the line's first-order delay, the crossover is near 0.4 MHz, and every deck simulates Rf as its chain of units.
     - stability_dm row at every corner; the stability bench prints the largest loop gain above crossover (peak_above_dm)
   * - A model that carries only resistor and switch mismatch predicts about 128 dB, where the transistors give 92 to 110 dB, so the 3 dB agreement row cannot be met.
     - serious
     - The model also takes each chopper's injected charge against common mode and AVDD, the OTA's common-mode transfer and the line capacitances, from decks of the same sample. The charge per edge, the OTA's input error in each phase and its terms in the rate of change of the common mode and AVDD are fitted so that the model's settled outputs, edge integrals and stopped-clock tone response equal the top cell's.
     - the locked row ``model_agreement`` (model bench, three samples at tt, cmrr at vcm 0.1 and 1.4 V); ``tests/test_model.py``; the design notes, real-number model
   * - Rejection read from per-period averages folds the DEM residue at f_chop - 20 kHz back onto 20 kHz and keeps only about 10 dB of the DEM gain at N = 20.
     - serious
     - Rejection is the 20 kHz line over a window of whole chopping and tone periods, where the residue at k f_chop +/- 20 kHz is orthogonal. The datasheet states the host's decimation filter.
     - cmrr and psrr benches; ``tests/test_measure.py`` line amplitude cases; ``make sweeps`` (the model's CMRR and PSRR at every N from 20 Hz to 20 kHz as the spectral line and after sinc1 and sinc3 decimation, in the datasheet); the decimation cases of ``tests/test_model.py``
   * - A start-up bench at zero input passes a circuit stuck with both outputs at VSS.
     - serious
     - The bench applies +40 mV at vcm 0.1 V and 1.4 V and requires the period mean within 1 % of 0.8 V, the output common mode within 50 mV of AVDD/2 and ph1 toggling.
     - startup row at every corner; ``tests/test_measure.py`` start-up cases; ``make startup-order`` and ``make startup-slow``, recorded in the design notes (the 1 ms ramp with the reset pin pulled up stops at 516.4 us, which the datasheet's power-up sequence rules out)
   * - A start-up run that never settles prints its end time, which is below the 100 us limit, so a latched circuit passes (second review, case 1).
     - serious
     - A run that never meets every start-up condition prints a fixed failing figure of 1000 us.
     - ``tests/test_measure.py::test_startup_never_settles_prints_failing_figure``; startup row
   * - With CH_FB on the wrong phases the loop latches at the rails, the tone no longer reaches the output, and the rejection reads above 100 dB.
     - moderate
     - Every rejection and offset transient ends with a +40 mV step. The figure is referred to the gain of that run, the outputs must stay 0.3 V inside the rails and the ph1 edges are counted. A failed check prints a failing figure.
     - the planted fault ``tests/faults/feedback_chopper_phase.patch``, which the cmrr row catches; ``tests/test_measure.py`` rail and edge cases
   * - 1:20 scaling of CH_FB from CH_IN leaves about 125 Ohm of Ron difference, and with the dead time and random ratio the gain budget totals 1.07 to 1.12 %.
     - moderate
     - CH_IN and CH_FB are sized on their own for Ron tracking, the dead time is 1 to 5 ns and equal in both, and the unit sigma is at most 0.25 %.
     - gain row at vcm 0, 0.75 and 1.5 V at every corner; the Ron tracking cases of ``tests/test_budget.py``
   * - The offset budget omits the charge injection of CH_IN, about 6 uV at 3 sigma.
     - moderate
     - A line for CH_IN is added to the offset budget, and the 5 ns dead-time bound keeps it near 4 uV.
     - offset_mismatch row
   * - A 200 us deck with 800 clock edges into the standard cells costs 250 to 500 s, which puts CI at 25 to 50 minutes.
     - moderate
     - Transients simulate at most 100 us, and the cost per simulated us was measured before the decks were sized.
     - CI time in the README; design notes, simulation cost
   * - The level shifter is checked with DVDD at 1.08 V only at slow_cold, where AVDD is 3.0 V. At AVDD 3.6 V with DVDD 1.08 V the shifter's PMOS is about 1.6 times stronger, and a shifter with small margin at slow_cold sticks there (second review, case 2).
     - serious
     - The phase generator is sized to switch within its dead-time and duty-cycle limits at AVDD 3.6 V, DVDD 1.08 V, slow process and -40 C.
     - the project's row ``function_shifter_worst`` (function bench at slow_cold with AVDD 3.6 V)
   * - The model's injected charge, skews and dead time cannot be measured in decks whose clock is stopped, and without them the model misses the transistors by about 8 dB (second review, case 3).
     - serious
     - Resistances and OTA parameters come from the stopped-clock decks. Charge, skew and dead time come from the same top cell and seed run through one chopping edge in each direction at each common mode and AVDD.
     - the model bench (benches/model_edges.spice and benches/model_tone.spice through the sign-off's header and netlist); the locked row ``model_agreement``
   * - With 40 mV held across the shunt, the 100 mV common-mode tone moves CH_IN's on-resistance (87.5 to 108.2 Ohm over 1.3 to 1.5 V at tt), which changes the gain of both legs alike, and chopping cannot remove a common change. CMRR read 85.3 dB at tt, vcm 1.4 V (review of the first whole circuit, case 10).
     - serious
     - A string of seven NMOS in series, each one finger of CH_IN and gated from AVDD as CH_IN is, sits at the J end of each Rf. Its on-resistance is 21 times CH_IN's, because the common mode at J is 20/21 of the input's, so the ratio of the legs no longer follows the common mode. (A single 1/20 copy held tt but read 82.1 dB at slow_cold.) CH_FB is six times wider, so that its on-resistance adds only 0.04 % to Rf.
     - the project's row ``cmrr_loaded`` (cmrr bench with ``vshunt`` = 40 mV at vcm 0.1 and 1.4 V, every corner)
   * - The schematic is exactly symmetric, so the corner runs without mismatch read the solver's floor, mismatch ran at tt alone, and duty-cycle error, skew and dead time were never measured (case 11).
     - serious
     - Two mismatch samples at slow_cold and fast_hot for offset, CMRR and PSRR. The function bench prints the duty-cycle error, the CH_IN to CH_FB skew and the dead time.
     - the project's rows ``offset_mismatch_corners``, ``cmrr_mismatch_corners``, ``psrr_mismatch_corners``, ``function_duty``, ``function_skew``, ``function_dead_min`` and ``function_dead_max``
   * - Every transient at slow_cold stopped during the supply ramp, and the operating point failed at full supply (case 12).
     - serious
     - The measurement benches start from the operating point at full supply with reset held (shared file benches/wimshunt_start.spice), with a 1 Tohm shunt on every node, and the start-up bench alone ramps the supplies. Where gmin and source stepping fail, ngspice's transient to the operating point runs at 10 ns steps, and the noise bench uses stronger pivoting. The forced time points through each CLK edge (every 0.1 ns) and each phase change stay. The tt figures with and without the shunt are in the design notes.
     - every run of the CI check; the startup row; ``make shunt-compare``
   * - A sampling converter sees another gain than the continuous mean, 0.28 % higher at the rising CLK edges at tt (case 13).
     - moderate
     - The function bench prints the gain sampled at the rising CLK edges.
     - the project's row ``function_sampled_gain`` at every corner
   * - Gain at slow_cold and vcm 1.5 V estimated at 19.88 and never simulated (case 14).
     - moderate
     - Measured now that the slow_cold runs complete.
     - gain row at slow_cold, vcm 1.5 V
   * - With AVDD up before DVDD both level-shifter nodes can float high and open every chopper (case 15).
     - moderate
     - An AVDD-domain detector of DVDD holds the shifter in phase 1 while DVDD is absent.
     - the phase generator's own deck (``make phasegen``); the recorded start-up run with AVDD before DVDD (``make startup-order``)
   * - Stability and noise ran at vcm 0.1 V only, while CH_VG and CH1 reach 1.9 kOhm each at 1.6 V (case 16).
     - minor
     - The stability and noise benches also run at vcm 1.5 V.
     - the project's rows ``stability_dm_high_common_mode``, ``stability_cm_high_common_mode`` and ``noise_high_common_mode``
   * - Single fingers far wider than the drawn devices will be (case 17).
     - minor
     - Every schematic device has fingers of 10 um or less, and the drawn core has the schematic's fingers.
     - LVS of the drawn core (signoff/wimshunt_core.toml)
   * - The check took 85 to 103 minutes, close to CI's limit, because the divider's 39 cells (about 450 PSP transistors against some 150 in the analog path) and their CLK edges set most time points of every transient (finding 18).
     - serious
     - The benches other than function and current run the divider's gate netlist, from the same synthesis, with the kit's Verilog cell models in Icarus through d_cosim, and CHOP leaves it through a kit buffer. Forced time points at the CLK edges stay with the transistor view. The transient benches in the Icarus view drive CLK with a sine through the bridge's threshold, with one forced time point at each CLK edge that turns CHOP.
     - CI time in the README (13.2 minutes in the check of e1afce2, 2026-12-21, after a sine clock through the bridge's threshold in the Icarus transients; 16.1 minutes in the check of ed10cd1 with the model, logic and flow benches)
   * - After each chopping edge the output dips 13 to 15 % and overshoots, and the second sample that a converter takes at a rising CLK edge reads 2.7 to 3.0 % above the half period's settled mean. The bridge returns the swapped line's charge at once, while the line's own charge arrives through its distributed RC (finding 19).
     - serious
     - Three attempts, recorded in the design notes: a tapped capacitor along the line met 0.72 % at 4 A but lost 4.6 dB of loaded CMRR at slow_cold and left a ripple-driven 1 % at 1 A, a MIM tap moved with the cap corner, and CH_FB at the J side gave up the averaging of Rf mismatch. The bridge stays.
     - the project's row ``function_sample_error`` at every corner; pending: ``wimshunt:spec:function_sample_error``
   * - Loaded CMRR with mismatch is never run, so 40 mV across the shunt meets mismatch in no row (finding 20).
     - moderate
     - Six seeds at tt and two at each extreme corner with 40 mV held across the shunt, tone at 0.1 and 1.4 V.
     - the project's rows ``cmrr_loaded_mismatch`` and ``cmrr_loaded_mismatch_corners``
   * - Every bench released reset within a nanosecond of a rising CLK edge, and the views of the divider resolved the race differently (finding 21).
     - moderate
     - The measurement benches release reset at 0.25 us and the startup bench at 20.25 us, midway between two rising CLK edges, and every measurement window starts on the first chopping edge at 6.25 us.
     - every bench's timeline; the divider's own bench (``make logic``, locked rows ``logic_bench`` and ``logic_reset``), which releases reset at every point of a period
   * - make targets built deck variants with sed and configurations with printf, so a variant could not be read or run apart from the Makefile, and ``make function`` wrote over the committed plot (finding 22).
     - minor
     - Variants are deck parameters set with ``signoff sim --at`` (divcode, ramp, dvdddelay, release, resetrise, stop, tolerance, tone), the crossed corners and the extra benches are in records/wimshunt_records.toml, and the main job writes its plot under build/function.
     - the Makefile, whose record targets edit no file; the README names the run of doc/function_tt.png
   * - Rejection figures move with the solver's settings by up to 15 dB, so a figure near 100 dB is no circuit figure until it is shown converged (finding 23).
     - serious
     - ``make convergence`` records the loaded and unloaded CMRR and the PSRR at reltol 3e-4 to 1e-5 with the tone at zero for the floor, and two mismatch samples at each corner. The cmrr rows run at 1e-4, the loosest setting within 1 dB of the tightest in every case. The psrr rows run at 3e-5, where all cases but one lie within 0.44 dB and that one within 1.41 dB, since no setting that runs at every corner keeps all within 1 dB.
     - the convergence table in the design notes; the rejection rows at its settings
   * - The model's one judged figure compares the 20 kHz line at N = 20, the case that its fit decks run, so its agreement could come from the fit (finding 24).
     - minor
     - The cmrr deck takes the tone's frequency and the DIV code as deck parameters, with the rejection window, the step and the end of the run following them. ``make model-holdout`` fits the model at vcm 1.4 V by the sweeps' fit code and compares it with the transistors at N = 30 with 20 kHz and at N = 20 with 10 kHz, on the nominal circuit and three samples at tt. No fit run uses these cases and no parameter is tuned to them.
     - the held-aside table in the design notes (worst difference 0.68 dB), cited by the datasheet's curves
   * - No judged figure of the model moved under the planted CH_IN width fault. Only a transistor row caught it (finding 25).
     - moderate
     - The project's row ``model_cmrr_loaded_typical`` holds the model's loaded CMRR at vcm 1.4 V with 40 mV held, tt, nominal, to 90 dB, and a second fault entry with the same patch names it.
     - ``model_cmrr_loaded_typical`` and the fault entry ``core_input_finger_width_model``
   * - The self-checking bench of the divider ran on the RTL only, while every transistor bench simulates the gate netlist (finding 26).
     - minor
     - The same bench also runs on Yosys's gate netlist with the kit's cell models in Icarus, and the failures of both views are summed.
     - locked row ``logic_bench`` (``make logic``)
   * - function_sample_error's out_of_reach held sentences, which signoff reads as missing files (finding 27).
     - minor
     - Each attempt is a committed record under records/function_sample_error, with what was changed, the run, its figures and why it was not kept, and out_of_reach lists the three files.
     - signoff's out_of_reach check of ``function_sample_error``
   * - The datasheet told a host that uses single samples to discard the first after each chopping edge, while the second read up to +5.5 % (finding 28).
     - moderate
     - The function bench prints the first three samples after the chopping edges in each window and the number of samples to discard, and ``make datasheet`` writes the table and the advice from the check that it names.
     - the datasheet's section on sampling the output, generated from the function bench's runs
   * - PSRR under load was never run. With 40 mV held across the shunt the supply tone moves CH_IN's on-resistance in both legs alike, and the PSRR falls from 133 to 147 dB to about 100 dB (finding 34).
     - moderate
     - The psrr deck takes the held shunt voltage as a parameter. The project's rows run it with 40 mV held at vcm 0.1 and 1.4 V, every corner, six seeds at tt and two at each extreme corner. The lowest figure, at vcm 1.4 V, is 92 dB at fast_hot.
     - the project's rows ``psrr_loaded``, ``psrr_loaded_mismatch`` and ``psrr_loaded_mismatch_corners``; the loaded psrr in ``make convergence``
   * - The variant's held phase had no DC state: a bootstrap capacitor is charged only while its switch is open, so from power-up in reset the phase-1 switches stay open, the noise bench's Rin share reads zero and the stability bench's feedback factor rises toward 1 (finding 29).
     - serious
     - Beside each bootstrapped NMOS an hv PMOS in its own n-well on the switch's input, gated by the phase's ph_b, carries the held phase statically from 1.5 V to AVDD + 50 mV. The variant's rejection windows start one chopping period after the first chopping edge, since the held phase's gain is about 2 % low at the top of the range and the first period after the release settles it.
     - the chopper deck's held on-resistance at 1.5 V, the middle and AVDD + 25 mV; the variant's rows ``noise_high_input_path_low`` and ``noise_high_input_path_top`` (the Rin share at least 25 nV/rtHz), its stability and start-up rows; the design notes, held phase of the variant
   * - A slope allowance of 39 Ohm/V in the loaded CMRR spends the whole 90 dB on one line, and a body at VSS leaves about 25 Ohm/V at slow_cold (finding 30).
     - serious
     - A line of 6 uV/V for the slope, 7.5 Ohm/V at every corner. Each switch sits in an isolbox on its input, and its bootstrap capacitor (0.79 pF) is large enough that the gate's charge at each turn-on costs little drive.
     - the variant's row ``chopper_slope`` at every corner; its rows ``cmrr_high_loaded_low`` and ``cmrr_high_loaded_top``
   * - With its body at VSS the bootstrapped NMOS takes its gate 6.9 V above its body, a single cascode in the gate pull-down leaves 4.4 V across its top device, and the plan named no voltage limit (finding 31).
     - serious
     - The limits are 3.65 V across every oxide, drain to source and junction, the isolation's own junctions aside. Every device on the top plate, the gate or the bottom plate has its body in a well on one of those nodes, the gate pull-down is three devices in series, and the isolbox was checked in a throwaway project first: the NMOS in it extracts and passes LVS with its body on the isolated well, while the isolbox itself is carried by neither extraction nor LVS.
     - the variant's rows ``chopper_vgs``, ``chopper_vgd``, ``chopper_vgb``, ``chopper_vds``, ``chopper_junction`` and ``chopper_isolation`` at every corner; pending: the five limits at fast_hot; the design notes, isolated switch
   * - An hv NMOS pair has about five times the PMOS pair's flicker power at 50 kHz, which could take the noise over 90 nV/rtHz (finding 32).
     - moderate
     - The ground-side noise bench showed the PMOS pair's flicker at 2.7 to 3.9 nV/rtHz of the OTA's share, so an NMOS pair of its area would add about 8.6 nV/rtHz. The pair (600 um2 a device) is sized by offset and by its gate capacitance at J, which a 1000 um2 pair let cost 8 degrees of differential margin.
     - the variant's rows ``noise_high_low``, ``noise_high_top``, ``stability_dm_high_low`` and ``stability_dm_high_top``
   * - A shared CMFB and bias fail with the mirrored first stage: its loads are NMOS near VSS, and the bias tree has no taps for the folding sources of the mirrored stage (finding 33).
     - moderate
     - wimshunt_cmfb_high drives the NMOS loads through a PMOS copy of its reference side's current into a replica of the OTA's cascode and load, and wimshunt_bias_high adds a 10 um PMOS unit for the folding sources and the mirrored stage's cascode gates.
     - the variant's rows ``stability_cm_high_low``, ``stability_cm_high_top``, ``startup_high_low`` and ``startup_high_top``
