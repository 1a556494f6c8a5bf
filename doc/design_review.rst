Design review
=============

The plan was reviewed twice by reading and hand calculation before circuits existed, and a third
time before its second phase (drawn pass stage and comparator, early verdict, low-power range,
current limit). The first
round gave R1 to R5, which changed the plan before the first circuit was drawn. The second round
gave cases 1 to 4 below, which we then checked against the first-cut schematic. The runs that show
each fix, with what they printed, are in doc/review.md.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - With a fixed amplifier pole no capacitor rings below 25 degrees at both 0.1 and 2.1 mA,
       because the crossover and the gate pole scale with load and the pole does not.
     - serious
     - Adaptive bias of the amplifier's tail, gain-setting pair and folding sinks from a floor plus
       a copy of Md's current.
     - loopgain bench, in-window and out-of-window parts at three corners
   * - R2
     - A gate filter of microseconds hides the bad ring under the step's pedestal, so good and bad
       parts both count one exit.
     - serious
     - Filter time constant near 0.2 us, set from the bad ring.
     - window bench (decaying 1 MHz ring), top bench counts
   * - R3
     - The load-regulation term assumed four times the loop gain that the plateau allows.
     - serious
     - Amplifier output level referenced to a replica of Mn at 0.7 mA, offset sigma of 1.5 mV made
       binding.
     - accuracy bench at three corners with mismatch, offset bench
   * - R4
     - The model agreement figure is below the simulator's default tolerance.
     - serious
     - Tight tolerances in the model bench and a tolerance record.
     - undershoot measure on a 0.4 mV dip (pytest ``test_dip_of_0_4_millivolts``); the model
       bench (``model`` in signoff/ldo.toml, model/fit.py) at the three corners, row
       model_agreement; doc/review.md, R4
   * - R5
     - A low-voltage comparator pair would see 1.8 V with EN low.
     - serious
     - Thick-oxide PMOS input pair; low-voltage devices only in the VOUT-supplied stages.
     - the stress transient, bench ``lv_stress`` (benches/blocks/lv_stress.sp), row
       thin_oxide_stress at every corner; doc/review.md, R5

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - case
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - 1
     - A bad part that nominally counts 3 could count 2 on a part whose window edges sit at
       ±13 mV, so LIMIT has no room for the allowed spread of comparator and sink.
     - serious
     - Held. The first spread runs also showed that the step sink passed almost no current, so the
       earlier counts had been made without a step (doc/failures.md). With the sink fixed, the
       in-window parts count at most 2 with edges at ±7 mV and a 2.5 mA step, and the 40 nF part
       at least 25 with edges at ±13 mV and a 1.5 mA step. LIMIT is now 5, and two rows of the
       project's configuration hold the in-window count at LIMIT − 2 or less and the 40 nF count at
       LIMIT + 2 or more at every corner.
     - top bench rows spread_good_count and spread_bad_count; the shifted edges are counted on the
       same transient by an ideal comparator (measure/ringcount.py)
   * - 2
     - Fixed folding sinks cannot absorb an adaptive tail at 5 mA, and sinks sized for 5 mA add
       offset at 0.1 mA.
     - serious
     - Already in the first cut. The folding sinks mirror the same adaptive line as the tails.
     - offset bench, sigma at 0.1, 1 and 5 mA
   * - 3
     - With no output capacitor VOUT collapses when FIRE turns on, the sequencer loses its state
       and TM, its only reset, stays high. Raising EN with TM high does the same.
     - serious
     - Held. A VIN-supplied monitor (cells/vout_mon.sch) compares VOUT × 10/16 with VREF and holds
       the sequencer in reset while VOUT is below 0.96 V, and while EN is low. With no capacitor the
       sequence restarts at each collapse and DONE never rises, so the tester's rule that no DONE
       300 us after TM is a fail (doc/datasheet.md) rejects the part. The EN-after-TM order is
       covered by the same reset but has no top run of its own.
     - top bench with 100 pF, row no_capacitor_never_passes, where benches/sequencer_cosim.sv
       models the flops' loss of state below 0.5 V; sequencer_tb's collapse case. Since S3 below,
       the monitor restarts the sequence only until FIRE, and a collapse after FIRE latches a fail
   * - 4
     - The model has no amplifier pole and fixed poles, so it hardly rings with the bad part and
       its agreement row cannot tell.
     - serious
     - The model must carry the amplifier pole, and its gain and poles must follow the pass
       current. Its exit counts must be checked against the top bench before its sweep is used.
     - the model bench (model/fit.py; rows model_agreement and gate_pole_ratio) and
       `make sweep-model` against the top bench (doc/model_sweep.csv, doc/model_boundary.csv)

Third round
-----------

One reviewer read the specification and the plan with its second phase; nothing was simulated. The
runs that show S3 and S4 are in doc/review.md; S1, S2 and S5 belong to the low-power range, which is
not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The low-power range's Iq budget adds up to 2.1 uA against 2 uA, before the VOUT-supplied
       logic's leakage.
     - serious
     - VIN current besides IBIAS at most 0.9 uA, the logic's leakage included.
     - not built yet (the low-power range)
   * - S2
     - A 4 Mohm rppd string's own capacitance puts a pole near the low-power crossover.
     - serious
     - A compensated string, or the kit's high-value resistor.
     - not built yet (the low-power range)
   * - S3
     - The VOUT monitor erases an early verdict: a limit cycle's first trough resets the sequencer.
     - serious
     - The monitor resets the sequencer only until FIRE; after it, a trip latches the fail, which
       only TM low clears.
     - the sequencer's bench; row bad_cap_mismatch_fails; `make seeds` (doc/seed_run.md)
   * - S4
     - The no-capacitor runs cannot fit the CI budget at 1.9 to 2.5 s per simulated microsecond.
     - serious
     - The early verdict with S3's latch ends those runs; TM earlier where no start-up figure is
       read.
     - the clean-clone CI time and its longest run (README)
   * - S5
     - The low-power range's accuracy fails by the plan's own load-regulation law with the replica
       at 0.7 mA.
     - serious
     - The replica's current moves to the range's log-centre in the low-power range.
     - not built yet (the low-power range)
