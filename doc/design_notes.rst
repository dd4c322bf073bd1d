Design notes
============

Failures met while the blocks were designed, each with its cause and the fix that stands in the
netlist. Figures are from ``signoff sim`` runs of the block's own bench on the schematic, at the corner
named, made while the block was designed; those runs are not kept.

Comparator
----------

- **Tail current 60% high.** One 8u/1u tail against a 2u/1u diode sat in weak inversion and gave
  32 uA for 20 uA. The tail is now four separate 2u/2u copies of the bias diode, in strong inversion.
- **Preamp gain capped at about 6.** A 10u/0.5u pair loaded its 40 kOhm resistors with about 77 kOhm
  of its own output resistance. A 20u/1u pair helps, but loads of 40 kOhm or more pushed the pair into
  triode at fast, 85 C and 1.08 V (gain 0.5). The first cut kept the load drop under about 0.45 V,
  which gave a gain of 6.2 at typ, 7.2 at slow and 5.6 at fast, against the 8 of the budget.
- **Single preamp stage out of saturation at ff, 85 C, 1.08 V.** The load drop of the first cut was
  set by VREF and a resistor ratio, so it did not follow VDD, and with the 0.78 V input common mode
  the input pair kept only 0.08 to 0.10 V of V_DS at that crossing. Its gain fell to 3.0 (bcs) and
  2.2 (wcs), and the offset sigma rose to 6.5 mV. The weak-inversion gain of one resistively loaded
  stage is about its load drop over n times kT/q, so a gain of 8 needs a drop that the crossing
  cannot give. The preamp is now two stages with a drop of about 0.25 V each, and the second stage
  sits at the first one's output common mode, so its pair keeps about its own V_GS of V_DS.
- **Offset of 2.78 mV sigma.** The output code carries the mean of both comparators' offsets, which
  calibration does not remove, so each comparator is held to about 1.15 mV sigma. The latch's own
  offset divided by the preamp gain was most of the first cut's figure. With the gain at 17 to 37
  the latch adds about 0.4 mV, and the first pair is 48u/2u (96 um2, about 0.56 mV sigma of
  threshold mismatch for the pair) with 1 um wide loads. Runs on the schematic, 10 mismatch samples
  each (``signoff sim benches/crossings.toml comparator_offset --samples 10``), split the typ figure
  of a 40u/1.5u pair with 0.5 um loads, 1.02 mV, into 0.39 mV with mismatch on the latch alone and
  0.30 mV with mismatch on the resistors alone.

The table compares the first cut with the two-stage comparator at the worst crossing and at typ. The
"before" figures are those of the review of the first landing; the "after" figures are from
``make crossings`` and ``signoff sim benches/crossings.toml comparator_offset --corner ... --samples 10``
on the schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - first cut, typ
     - first cut, ff 85 C 1.08 V
     - two stages, typ
     - two stages, ff 85 C 1.08 V (bcs / wcs)
   * - preamp gain
     - 6.2
     - 3.0 / 2.2
     - 24.7
     - 18.2 / 20.3
   * - smaller input-pair V_DS
     - 
     - 0.08 to 0.10 V
     - 0.29 V
     - 0.22 / 0.21 V
   * - offset sigma, 10 samples
     - 2.78 mV
     - 6.5 mV
     - 0.80 mV
     - 0.90 / 0.85 mV
   * - noise, estimate from .noise
     - 146 uV
     - 337 uV
     - 79 uV
     - 99 / 91 uV
   * - delay at 1 mV
     - 0.68 ns
     - 
     - 0.63 ns
     - 0.65 / 0.64 ns
   * - comparator supply power
     - 
     - 
     - 44 uW
     - 47 / 40 uW

- **Decision memory.** A NAND SR latch hung directly on the StrongARM outputs loaded them by its held
  state, and -1 mV right after a positive full-scale decision still decided 1. Inverters now isolate
  the latch outputs, and the SR latch is a NOR pair.
- **Offset.** A 2u/0.2u latch pair with 1u/0.13u cross pairs gave 3.5 mV sigma at typ. With 4u/0.4u
  and 2u/0.26u it is 2.56 mV.
- **Bench traps.** Brace parameters are not seen inside ``.control``, so the decks pass them with
  ``.csparam``. A restrictive ``.save`` makes ``.noise`` abort with no data. Twenty points a decade
  moved the noise band edge in 12% steps, so the noise deck uses 100.

Sampler
-------

- **Dead grounding switch.** An internal net named ``gnd`` is ground to ngspice, so the grounding
  switch never switched. The net is now ``ground``.
- **Grounding switch closed 10 ps after the input switch opened.** The two delay inverters of the
  non-overlap now have L = 0.5 um, which gives 0.2 ns.
- **Held value leads the sampling edge.** The top-plate reset in series with Cs delays tracking, so
  the held value is the input of 2.4 to 3.9 ns before the sampling edge (3.2 ns at typ). The stimulus
  generator of the SFDR bench samples its ideal codes 2.85 ns early, which keeps the residue within
  about 2.3 LSB at every corner.
- **Operating point with floating top plates.** With ``sample`` low at time zero the top plates
  float, and the slow corner stopped at the operating point with "timestep too small". The SFDR
  stimulus now starts in tracking and holds for 200 ns before the first real tracking phase.
- **Sign of the residue.** With ``top_p - top_n = (V_dac - V_in) x Cs/Ct``, the held value is the
  code level minus the residue times Ct/Cs. The comparator input pair and the junctions add about
  0.19 pF a side (Ct/Cs of 2.37 to 2.45 where the capacitors alone give 2.22), so Ct/Cs is measured
  in each run.
- **Capacitor mismatch in the held values.** Code levels built from nominal weights put each
  sample's capacitor mismatch, which calibration removes, into the spectrum. The SFDR bench now
  measures every step weight of both branches in the same run. Eleven conversions after the record
  each hold an input and switch the DAC between two codes that differ in one step and the steps
  below it, with both residues within 1.5 LSB. Flipping a large step alone would drive the
  preamplifier hard, and its drains couple back into the top plates through Cgd. The weights are
  scaled to the nominal sum, which also gives Ct/Cs, and the run fails unless the held tone is
  -1 +- 0.1 dBFS.

Whole converter
---------------

- **Transient crawled under gear integration.** With ``method=gear reltol=1e-4`` for every run, the
  whole converter had not simulated 1.4 us after 17 minutes, and the first DC run at typ timed out
  at 40 minutes. The default trapezoidal integration at the default tolerances takes 77 s for the
  first 1.1 us (about 2,400 time points a microsecond), and 118 s with ``reltol=1e-4`` added. The
  configuration now leaves the integration method and tolerances at their defaults.
- **Staggered edges cost far more than devices.** 47 kit buffers switching 1 ns apart took 380 s for
  1.2 us, and the same buffers switching together 5 s for 0.3 us. Every control line of the
  converter leaves the controller on the same clock edge, so the harness keeps them aligned.
- **Time reversal in the Icarus shim.** The first whole-converter run at typ converted all nine
  inputs within 0.2 LSB, but its log held 232 lines ``Error: time reversal ... in Icarus Shim VPI``,
  one after each clock edge, and such a log voids the run. ngspice rejects a step and backs up by up
  to 8.5 ps after the controller's outputs switch, and the shim reports every back-up longer than one
  time unit. The cosimulation wrapper now uses a 100 ps time unit. The controller has no delays of its
  own, and an output still leaves no earlier than the input event that caused it.

- **Clone under a folder with capitals.** ngspice lowers the case of the path in d_cosim's
  ``sim_args``, so a clone under ``/tmp/Clone/`` handed Icarus a path that did not exist. The log
  only warned "mismatched XSPICE/co-simulator input counts: 7/0" and no controller was loaded. The
  project's own runners (the smoke deck and the power bench) now link the object into each run
  folder and name it by a relative path, as signoff does, and fail a run whose log shows that
  warning or an unopened object.

Power bench
-----------

- **Synthesised controller stopped with "timestep too small".** Its 107 flip-flops share one clock
  net with no tree. Behind an sg13g2_buf_4, the buffer's inner node stopped the run at random clock
  edges (0.44 to 1.94 us) with the default and the KLU solver, with damped trapezoidal integration
  and with a 1 ns step limit. An sg13g2_buf_16 drives the clock now, and the 2.26 us run completes
  in about 20 minutes at typ.
