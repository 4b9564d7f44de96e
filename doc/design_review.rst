Design review
=============

The plan of alolin was reviewed before design, by reading and hand calculation. The
table below keeps each finding with its failing case, its severity, the fix, and the
test or run that covers it, with that run's result. Cases S1 and S2 come from a
second reading of the plan. Figures are from the schematic netlists at tt (1.8 V,
27 C, code 7) unless a row says otherwise; the ``review-*`` runs are make targets
described in ``review/README.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - The auxiliary returned to vss is driven about 11 degrees ahead of M1 and its
       current skips Ls, which caps the cancellation near 7 dB.
     - serious
     - Raux returns to s, the top of Ls. The Cc divider is 0.95 at 2.44 GHz (Cc 4.6 pF).
     - ``ds`` bench: 7.1 dB over code 0. ``iip3`` at every corner: -2.9 dBm or better.
   * - R2
     - A common-offset DC sweep weights the auxiliary wrongly, so a model built on it
       misreads IIP3.
     - serious
     - Separate offset sweeps of vbm and vba give M1's and M3's own terms. The model
       drives M3's set with k from an AC run, both through Ls.
     - ``review-r2``: the DC terms balance (abs(g3 of M3) k^3 = abs(g3 of M1)) at code
       0.5, while the two-tone optimum is code 7, where M3's DC term is 2.3 times M1's.
       The finding holds and is stronger than stated: DC terms alone cannot pick the
       code, because the second-order terms fed back through Ls set the optimum. The
       model (not built yet) must hold that feedback; its bench is on the open-items
       list.
   * - R3
     - Taylor terms at zero offset understate the auxiliary's IM3 by 16 to 20%.
     - moderate
     - Least-squares cubic fits over +-70 mV of gate offset.
     - ``tests/test_meas_cubic.py``: the fit over the two-tone swing is within 1.1% of
       the Bessel answer for an exponential device at 30 mV per tone, the Taylor term
       15% low.
   * - R4
     - Port 2 of the sp bench DC-coupled to rfout moves the follower to another bias.
     - serious
     - A 100 nF bench DC block at port 2 with the 150 fF kept. The sp bench prints the
       follower current.
     - ``review-r4``: 1.667 mA in both the sp and the power bench (0.0% apart, limit 5%).
   * - R5
     - At 50 uA the auxiliary cannot reach cancellation.
     - serious
     - The auxiliary runs at 0.24 mA at code 7 (W = 200 um); the bias generator draws
       about 85 uA with the reference.
     - ``power``: 6.5 mW. ``ds``: 7.1 dB.
   * - R6
     - A large Raux caps the auxiliary's third-order term.
     - serious
     - Raux is 2.5 ohm, so I*Raux is 0.6 mV at code 7 (see also S1).
     - ``review-r6``: M3's g3 rises with code from 112 mA/V^3 at code 1 to 141 at
       code 12, then flattens as M3 leaves weak inversion.
   * - R7
     - The follower and the cascode node miss their IIP3 shares and cannot be
       cancelled.
     - serious
     - Follower at 1.6 mA (above the first budget), cascode three times M1's width,
       a follower load of 150 fF plus 10 fF of wire.
     - ``review-r7``: IIP3 at the tank node +5.1 dBm, at rfout +0.5 dBm, so the
       follower is the limiting stage and costs 4.6 dB. Every corner still meets
       -8 dBm with 5 dB to spare.
   * - R8
     - A held code loses the cancellation over temperature.
     - serious
     - The ladder drop below the replica is nearly constant in volts (res_high_po
       carrying a mirrored current), so M3's current rises with temperature.
     - ``review-r8``: the ratio of M3's term to M1's, against 27 C, moves by -2.5% at
       -20 C and +10.6% at 85 C at tt, by +2.2% and +2.5% at ss, and by -7.3% and
       -6.4% at ff. The tt hot case is 0.6% past the plan's 10% aim. ``iip3`` at
       ss_cold, ss_hot, ff_cold and ff_hot: -1.5, -2.9, -2.8 and -2.2 dBm.
   * - R9
     - With every bit low the ladder floats and M3 stays on.
     - moderate
     - A NOR of the bits drives a pull-down on vba and opens a pass switch at the
       ladder's foot.
     - ``ds`` bench prints M3's current at code 0: about 5 pA (limit 1 uA).
   * - R10
     - Grouping the cells for the drawing hides vbm.
     - moderate
     - alolin_rfcore keeps vbm_o and vbm on separate labelled pins.
     - Not built yet: the core is not drawn. Listed as an open item.
   * - R11
     - A resistor's instance temperature does not set its noise temperature, so a
       5.0 dB noise figure reads 4.4 dB at 85 C.
     - moderate
     - The source resistor is noiseless and F = 1 + inoise^2/(4 k 290 K 50 ohm).
     - ``tests/test_meas_noise.py``: a known resistive network at 290 K and at 85 C
       reads its hand-calculated noise figure.
   * - R12
     - A 15-code two-tone trim at every corner is most of CI's time.
     - moderate
     - Codes are picked outside CI; the full sweep is a make target.
     - CI's wall time is recorded in the README.
   * - S1
     - Raux is set where the auxiliary's term no longer follows its current: with
       y = I*Raux/(n kT/q), the term goes as (1-2y)/(1+y)^5, so at 0.12 mA and 50 ohm
       a higher code adds no cancellation and the term falls 44% at 85 C.
     - serious
     - Raux is 2.5 ohm, so y is about 0.02 at code 7 and the factor lies between 0.87
       and 0.90 from -20 to 85 C.
     - The project's own row ``aux_degeneration`` holds gm*Raux of M3 at or below 0.05
       at every corner (factor 0.70 or more); it reads 0.007 to 0.024. Also
       ``review-r6`` (term rises with code up to code 12) and ``review-r8`` (ratio
       within 2.5% to 10.6% over temperature), as above.
   * - S2
     - Nothing checks that the codes in the trim table are those that the 27 C, 1.8 V
       trim selects, so sign-off could qualify a code that the trim procedure does not
       produce.
     - moderate
     - The trim bench must select each process's code at 27 C and 1.8 V on the
       current netlist and stop with an error if the choice differs from the trim
       table. Because of R2 it must select by two-tone IIP3 (or by the model once it
       holds the feedback through Ls), not by DC terms alone.
     - Not built yet: the trim bench is an open item. The present codes (7, 8 and 13)
       were picked by two-tone sweeps at 27 C and 1.8 V, recorded in the design notes.
