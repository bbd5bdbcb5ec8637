.. ------------------------------------------------------------------
.. design_review.rst   Findings against the Welcs plan and their cover
.. ------------------------------------------------------------------

===============================
Welcs design review
===============================

1 Findings
==========

The plan was reviewed before any circuit existed, by hand calculation and a behavioural loop, and the plan was
changed for each finding. A second reading of the plan and the specification added cases C1 to C4. The table
gives each failing case, its severity, the fix and the test or run that covers it. A cover marked *to come* does
not exist yet and its part stands in signoff/pending.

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
     - channel bench, row bit_settling at every corner (exists, met, least 1.36 ns at ss_cold); sar_static bench
       (exists); logic_setup with the comparator ports' delays in the SDC (to come).
   * - R2
     - Ungated registers at 192 MHz cost 0.3 to 1.2 mW, which breaks the 1.6 mW row.
     - high
     - Register groups sit behind sky130_fd_sc_hd__dlclkp clock gates, so that only the phase counter sees every
       edge.
     - power row from OpenSTA and the logic bench's activity (to come).
   * - R3
     - At ss_cold a conveyor follower whose drain sits on a diode-connected mirror has its drain below its source.
     - high
     - Folded conveyor, with each follower's drain on a low-impedance node at least 0.2 V beyond its source.
     - chargegain bench, row conveyor_headroom (exists, open: -138 to -7 mV); gain_corners (met) and startup
       (open) at every corner.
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
     - trim task on the model at every corner (to come).
   * - R6
     - Charge left on the conveyor output's parasitics carries 20 % of each residue into the next.
     - medium
     - The conveyor outputs are shorted to vcm from P11 until P8 falls.
     - chargegain bench, row carryover (exists, met at every corner); model_agreement (to come).
   * - R7
     - While the code saturates, the stored residue grows without bound.
     - medium
     - On code 0 or 255 the logic discards the residue pairs written in that conversion. They are not read and
       stay in reset until their next write. The transfer itself still runs.
     - model bursts at +2 and +6 dBFS, and a channel run at ss_hot with 1.25 times full scale (to come).
   * - R8
     - After power-up the first conversions read uncharged cells and an uncharged CMFB.
     - medium
     - In reset every memory cell tracks its input, the conveyor is parked and the CMFB is set to its nominal
       charge. valid stays low for HOLDOFF conversions after reset.
     - startup bench from zero charge at every corner (exists, open: the common mode rings).
   * - R9
     - A fixed bias current moves the settling loss by 2.2 to 3.1 % over 0 to 85 C at a fixed trim code.
     - medium
     - The conveyor is sized for T/tau of at least 4 at ss_hot.
     - chargegain at one code over 0, 27 and 85 C (to come).
   * - R10
     - The noise budget left out the reset and floating CDAC terms.
     - low
     - The terms are in the budget, and the loop filter aims at 150 uV.
     - lfnoise at every corner (exists, open: 196 to 305 uV); model SNR (to come).
   * - C1
     - A residue returned with the wrong sign or in the wrong conversion still passes every code-error row.
     - high
     - The channel bench fits the code error to the residues of the same and the two previous conversions.
     - channel bench, rows shaping_z1 and shaping_z2 at every corner (exist, open: the fit shows the residue
       returned with the wrong weights on transistors).
   * - C2
     - Break-before-make between two switches on one plate rests on the skew of their controls.
     - high
     - Switch pairs inside a leaf are interlocked by cross-coupled gating of their drivers. Pairs in different
       leaves are kept apart by half a clock period in the logic.
     - channel bench (exists); a bound on the routed skew of paired ports (to come with the flow).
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
     - trim drift rows on the model and the extracted core (to come).
