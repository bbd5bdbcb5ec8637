.. ------------------------------------------------------------------
.. design_review.rst   Findings against the Welcs plan and their cover
.. ------------------------------------------------------------------

===============================
Welcs design review
===============================

1 Findings
==========

The plan was reviewed before any circuit existed, by hand calculation and a behavioural loop, and the plan was
changed for each finding. A second reading of the plan and the specification added cases C1 to C4. Findings R11
to R31 come from a reading of the first transistor cut and of the revised plan, R32 from a run on the
channel's own node, R33 from the drawn core's mismatch run and R34 from its crossed corners. The table gives
each failing case, its severity, the fix and the test or run that covers it. A cover marked *to come* does not exist yet and its part
stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - At ss_hot a bit decision that passes through registers, a decoder and buffers ends 5.3 to 5.5 ns into a
       5.21 ns phase.
     - high
     - The comparator's decisions set the CDAC polarity latches directly. The bit pointer is registered a phase
       ahead, and the comparator clock is gated inside the comparator by an enable registered on the falling edge.
     - channel bench, row bit_settling at every corner with the routed logic's delays (exists, met, 0.73 ns at
       ss_cold); sar_static bench (exists); logic_flow bench, row logic_setup with the comparator ports' delays
       and each control line's co-simulation delay in the SDC (exists, met).
   * - R2
     - Ungated registers at 192 MHz cost 0.3 to 1.2 mW, which breaks the 1.6 mW row.
     - high
     - Register groups sit behind sky130_fd_sc_hd__dlclkp clock gates, so that only the phase counter sees every
       edge.
     - power bench, with the logic placed with its clock tree and recorded activity in OpenSTA (exists, met:
       1.33 mW at tt, of which the logic takes 0.74 mW, each gate driving its own registers).
   * - R3
     - At ss_cold a conveyor follower whose drain sits on a diode-connected mirror has its drain below its source.
     - high
     - Folded conveyor, with each follower's drain on a low-impedance node at least 0.2 V beyond its source.
     - chargegain bench, row conveyor_headroom (exists, open: -138 to -7 mV); gain_corners and startup at every
       corner (exist, met).
   * - R4
     - At ss_cold a standard-threshold transmission gate passing 0.9 V is off.
     - high
     - Every switch that passes a level near vcm is an lvt transmission gate with its bodies tied to the rails.
     - switch_ron bench from 0.45 to 1.35 V at every corner, rows ron_memcell, ron_cdac and ron_reset (exist);
       function_corners and gain_corners at ss_cold (exist, met).
   * - R5
     - With zero input the loop idles in tones, and the least-power trim code lies up to 16 % from -1.
     - high
     - In trim mode the logic replaces the last decision with a bit of a 15-bit LFSR.
     - trim task on the model at every corner, run by the model bench, row trim_model (exists, open at tt,
       ss_cold and ff_hot); `make model-records` records the picks with and without trim mode (exists, recorded).
   * - R6
     - Charge left on the conveyor output's parasitics carries 20 % of each residue into the next.
     - medium
     - The conveyor outputs are shorted to vcm from P11 until P8 falls.
     - chargegain bench, row carryover (exists, met at every corner on the schematic); core_carryover on the
       drawn core (exists, met: 0.04 to 0.97 %); agreement bench, row model_agreement (exists, met).
   * - R7
     - While the code saturates, the stored residue grows without bound.
     - medium
     - On code 0 or 255 the logic discards the residue pairs written in that conversion. They are not read and
       stay in reset until their next write. The transfer itself still runs.
     - model bursts at +2 and +6 dBFS, `make model-records` (exists, recorded: recovery within 0 conversions at
       every corner); channel run at ss_hot with 1.25 times full scale, `make channel-overload` (exists,
       recorded).
   * - R8
     - After power-up the first conversions read uncharged cells and an uncharged CMFB.
     - medium
     - In reset every memory cell tracks its input, the conveyor is parked and the CMFB is set to its nominal
       charge. valid stays low for HOLDOFF conversions after reset.
     - startup block bench of the charge amplifier and bias from zero charge at every corner (exists);
       whole-channel start-up from zero charge at tt, `make channel-startup` (exists, recorded).
   * - R9
     - A fixed bias current moves the settling loss by 2.2 to 3.1 % over 0 to 85 C at a fixed trim code.
     - medium
     - The conveyor is sized for T/tau of at least 4 at ss_hot.
     - chargegain at every code over 0, 27 and 85 C at tt and ss, `make gain-drift` (exists, recorded: 1.2 % at
       tt and 5.7 % at ss, against the 2 % aim).
   * - R10
     - The noise budget left out the reset and floating CDAC terms.
     - low
     - The terms are in the budget, and the loop filter aims at 150 uV.
     - lfnoise at every corner (exists, open: 236 to 310 uV); model bench, row snr with every budget term
       (exists, open at tt and ff_hot).
   * - C1
     - A residue returned with the wrong sign or in the wrong conversion still passes every code-error row.
     - high
     - The shaping bench regresses the node charge before P1 on the two stored residues' charges, with zero
       input in trim mode.
     - shaping bench, rows shaping_z1 and shaping_z2 at every corner (exist).
   * - C2
     - Break-before-make between two switches on one plate rests on the skew of their controls.
     - high
     - Switch pairs inside a leaf are interlocked by cross-coupled gating of their drivers. Pairs in different
       leaves are kept apart by half a clock period in the logic.
     - channel bench with the routed delay of each group of lines at each corner, rows node_order_writes and
       node_order_reset (exist); the logic flow's routed skew of the write lines against cin with the sign-off
       derate on their data paths, row paired_skew at most 0.13 ns, which node_order_writes holds as its
       least gap (exist).
   * - C3
     - In trim mode the last CDAC capacitor follows the comparator while the code carries the LFSR bit.
     - high
     - The last polarity latch takes the LFSR bit in trim mode, and the code is read from the latches.
     - sar_static bench, two trim-mode conversions whose tbit opposes the comparator's decision, rows tmode_bit
       and tmode_code at every corner (exist).
   * - C4
     - A trim code picked at one condition is never checked at the temperature and supply extremes.
     - medium
     - For each process corner the code is to be picked at 27 C and 1.8 V and its gain confirmed at the extremes,
       with at most 1 % drift.
     - chargegain at the code picked at 27 C and 1.8 V, at 0 and 85 C and 1.7 and 1.9 V for each process,
       `make trim-drift` (exists, recorded: up to 13.6 % at ss, open).
   * - R11
     - The charge gain is set by the conveyor's output conductance (5 to 20 uS on 250 to 320 fF), because dump legs
       hold the output cascodes' sources at low impedance. Trim steps are 5.5 % and geometric, and the untrimmed
       gain spreads from -0.81 to -1.07.
     - high
     - Gain from the mirror ratios, trim legs switched on the mirror side with no dump under an output cascode,
       output leak held to 2 % of the written charge.
     - chargegain rows gain_corners and gain_mismatch (exist, on the first-cut conveyor); gain ratio, trim step
       and leak rows come with the conveyor without folding (to come).
   * - R12
     - The PMOS input cascode has 0.12 V against 0.21 V of Vdsat at ff_hot, and a folding source 0.297 V against
       0.300 V at ss_cold.
     - high
     - No folding branch, and cascode biases that track Vdsat.
     - chargegain, row conveyor_headroom at every corner (exists, open on the first-cut conveyor).
   * - R13
     - Loop noise of 241 uV at tt and 306 uV at ff_hot, mostly from the folding sources, integrated over 10.4 ns of
       the 13.0 ns that z floats.
     - high
     - No folding, input devices and mirrors at a third of the current behind auxiliary amplifiers, and the noise
       integrated over the whole float time.
     - lfnoise, row loop_noise at every corner, integrated over the 13.02 ns that z floats, P8 fall to P11 rise
       (exists, open on the first-cut conveyor), and the model's noise deck with the same window.
   * - R14
     - The residue path's common-mode gain is +0.62, so the common mode rings with a 3.2-conversion period and
       start-up never settles.
     - high
     - Each residue on one floating MIM from p plate to n plate, so the memory holds no common mode.
     - the model bench prints the residue path's common-mode gain and its pole radius at every corner (exists:
       0.76 at ss_cold, 1.30 and 1.16 at tt and ss_hot, and 1.81 at ff_hot, a third above the figures of the
       smaller residue capacitors), and the block startup bench runs
       2.5 us at every corner (exists, met); the floating residue capacitors come with the conveyor without
       folding (to come).
   * - R15
     - Comparator offset sigma of 10.9 mV at the node gives code offsets of -6.7 to +9.5 LSB in the mismatch run.
     - high
     - Offset sigma held to 1.6 mV at the node.
     - comparator bench, row comparator_offset over sixteen instances in two fixed-seed samples (exists, met, 1.04
       to 1.23 mV); function_mismatch (exists).
   * - R16
     - The CDAC was sized without the MIM's 25 nm edge shrink, so the worst static error is 1.06 LSB at tt near
       mid-scale and 1.6 to 2.8 LSB at the capacitor corners.
     - high
     - Every bit built from one unit cell shared with the memory cells (the residue capacitors are still single
       squares, listed as residue_unit_caps in signoff/pending).
     - sar_static with both ends, mid-scale and the bit-6 step at every corner, row sar_static_code (exists, open
       at ss_cold and ss_hot); cdac_charge prints the charge of each bit (exists).
   * - R17
     - With 30 rows and 0.8 LSB rms of other errors, the code-error fit passes for exact weights in 2 % of trials.
     - high
     - Zero input in trim mode, about 12 conversions, the node charge before P1 regressed on the stored residues'
       charges.
     - shaping bench, rows shaping_z1 and shaping_z2 at every corner (exist); a synthetic record with known
       weights in tests/test_shaping.py (exists).
   * - R18
     - reltol 2e-3 with bypass resolves about 1.8 mV on the node, the size of the residues.
     - medium
     - Deck options chosen against a reference run at reltol 1e-4 without bypass.
     - make channel-reference, recorded in benches/records/channel_reference.txt (exists; on the design of commit
       a4e5476 the first conversion already differs by a near tie, so no node could be compared).
   * - R19
     - The co-simulation used typical delays at every corner and none for the clock gates.
     - medium
     - Delays at each corner from the nearest slower Liberty corner, clock gates included.
     - channel bench, row bit_settling at every corner (exists, met); the delays now come from the routed logic
       at each corner, and the flow's SDC holds every line to them (logic_setup, exists, met).
   * - R20
     - At the P11 rise the node reset closed while the write switches and cin were on, and in trim mode the
       saturation test saw tbit.
     - low
     - Write switches open first, cin next, and the node reset closes last, by driver delays. The saturation test
       reads the comparator's own last decision.
     - channel bench, rows node_order_writes and node_order_reset (exist); logic testbench trim-mode saturation
       cases (exist); the comparator's held output dh, row comparator_held at every corner (exists, met), and the
       logic bench's trim-mode saturation on ideal blocks (exists, met).
   * - R21
     - CI needed about 457 CPU-minutes, and the start-up deck could not print a settle time above 0.9 us.
     - high
     - 20-conversion channel bench, KLU in transient decks, a 2.5 us start-up block bench, codes swept in one run,
       long records as make targets.
     - run-time table in doc/notes/ci-run-time.md (exists).
   * - R22
     - The leaf schematics were written by scripts with no wires, and xschem was not their source.
     - medium
     - Schematics kept and drawn in xschem, with instance arrays and kit multiples for units.
     - every leaf drawn in xschem, with netgen comparisons of the memory cell and of the conveyor, CMFB, residue
       memory and bias generator against their generated netlists (exist).
   * - R23
     - Deck arithmetic fed locked rows untested.
     - medium
     - The arithmetic moved into meas/ scripts.
     - tests of meas/comparator.py, sar_static.py, switch_ron.py, channel.py, chargegain.py and lfnoise.py
       (exist).
   * - R24
     - A 1 um CDAC unit beside large memory-cell squares moves the full scale by +8 % at ss and -14 % at ff_hot,
       through the MIM perimeter term.
     - high
     - Memory cells and CDAC from one unit, memory-cell capacitors of 72 units (residue capacitors to come, listed
       as residue_unit_caps).
     - sar_static and the function rows at every corner (exist).
   * - R25
     - Opening the write at the P10 fall halves the write window.
     - high
     - The write keeps P9 and P10 whole, and the order at the P11 rise comes from driver delays.
     - channel bench, row node_order_writes (exists); chargegain at every code over 0, 27 and 85 C,
       `make gain-drift` (exists, recorded).
   * - R26
     - The NMOS input device gets 0.1 V on a diode-connected mirror at ss_cold.
     - high
     - Active-input mirrors holding their input node about 0.3 V from the rail, and lvt input devices in their own
       wells.
     - chargegain, row conveyor_headroom at ss_cold (exists, open on the first-cut conveyor).
   * - R27
     - The CI budget does not close by itself.
     - medium
     - A budget per bench from a measured typical run, codes swept in one run, short records for samples, a
       bisection of the trim code where only the best code is judged, and no run that no row of its kind reads.
     - run-time table in doc/notes/ci-run-time.md (exists).
   * - R28
     - No Liberty corner of the cell library matches ss_cold, ss_hot or ff_hot.
     - low
     - ss_100C_1v60 bounds both slow corners and ff_100C_1v95 the fast one.
     - channel bench, row bit_settling at every corner (exists, met).
   * - R29
     - The auxiliary amplifiers cannot reach the input gates at ss_cold, and with two amplifiers on one node their
       offsets set the branch current.
     - high
     - One auxiliary amplifier a side driving both gates through level-shift capacitors refreshed from a replica.
     - conveyor_headroom and gain_corners at ss_cold, branch current printed by chargegain (to come with the
       conveyor without folding).
   * - R30
     - The active-input mirror's loop has two slow nodes and about 5 degrees of margin.
     - high
     - The regulating amplifier drives the mirror gate from at least 130 uS.
     - loop-gain run of each active-input mirror at every corner (to come with the conveyor without folding).
   * - R31
     - A 100 MHz auxiliary pole makes the node overshoot and write 2.4 % too much charge at ss_hot, and 450 uS leaves
       2.9 % behind through a 150 ohm input switch.
     - medium
     - An auxiliary pole at 250 MHz or more, and 510 uS with the input switch counted.
     - chargegain gain and leak at ss_hot, and the power row (to come).
   * - R32
     - On the channel's own node, a quarter heavier than the bench replica, the transfer leaves 8 % at ss_cold.
     - high
     - Followers at twice the current, wider folding cascodes.
     - chargegain on the channel's node: core_gain, gain_corners, gain_mismatch (exist, met).
   * - R33
     - In two of four mismatch samples of the drawn core, each output's static imbalance and common-mode charge
       drift it out of headroom during the transfer.
     - high
     - Larger residue capacitors (R34) move the outputs less; the imbalance stays (doc/notes/chargeamp-output-drift.md).
     - core_gain_mismatch (exists, met in samples 1 to 4), make core-mismatch (sample 9 of 12 missed).
   * - R34
     - At four crossed corners the drawn core ran out of its trim range or lost order: its outputs carry three times
       the schematic's wiring, and small residue capacitors lose more charge to it.
     - high
     - 8.0 um residue capacitors; the schematic carries the drawn wiring (doc/notes/core-crossed-trim-range.md).
     - core_gain at ss_cold_lowrc (exists, met), make crossed-core.
