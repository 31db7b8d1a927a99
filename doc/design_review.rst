Design review
=============

The plan was reviewed twice before circuit work, by reviewers who had only the requirements and the plan.
They worked concrete cases by hand and reported only faults they could show. Every finding is listed
below with the change it caused and the test or run that covers it. Where no test covers a finding yet,
the table says so, and the matching row stays in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The crossover, not the closed-loop bandwidth, was aimed at 1.7 MHz. At nominal the bandwidth came to
       2.2 MHz, and with the allowed gain spreads it reached 4.1 MHz at N = 12, with 2.11 dB of peaking at
       ff with low passives and N = 15.
     - Misses bandwidth and peaking
     - The -3 dB bandwidth, hold delay included, is aimed at 1.7 MHz (pump gm times conducting fraction
       about 0.4 uS, C1 = 40 pF, C2 = 1.2 pF). The pump gain steps with nsel so the loop gain stays flat
       over N, and the gain product is held to 0.6 to 1.5 of nominal.
     - Not covered yet. The model bench (bandwidth and peaking for each N at every corner, with a
       known-answer test against the continuous-time formula) is not built.
   * - 2
     - A one-period slip at N = 15 moves the divided edge by 1.333 ns, inside the 1.5 ns dead zone, so
       the PFD never sees it. No dead zone can both keep the helper quiet and catch every slip.
     - Breaks loss-of-lock detection
     - Two comparators (hasvel_slip) watch the held differential voltage late in hold with thresholds
       near T/12 of phase. A slip passes through T/4, where the held voltage peaks, so it trips them. The
       measurement code counts ring periods in every reference cycle and counts a slip as one period.
     - ``benches/slip.sp`` (trips at T/12, not at 60 ps); slip counting in ``hasvel/measure.py`` with its
       tests; the forced-slip case of the logic test in ``tests/logic``.
   * - 3
     - Band steps (6.3 to 7.1 %) are wider than the window (5.4 % of f), so a good target between two
       bands looked like an impossible one.
     - Breaks start-up and the band-failure report
     - The window comparators' thresholds are ladder taps chosen by the logic. Four trials compare with
       the centre, a fifth with the low end. band_fail is raised only when band 0 ends above 1.25 V or band
       15 below 0.55 V.
     - Band search cases in the logic test in ``tests/logic`` with a stand-in for the comparators. The
       cocotb bench around the model and the C code's band error are not built yet.
   * - 4
     - A kit ring at ss and 105 C runs at 0.69 of its typical speed, so a 1070 MHz top band reaches only
       739 MHz. The top binary steps of the bank also break the 20 % overlap.
     - Misses range_high and band_overlap
     - Band plan of at least 2.8:1 at typical, at least 15 % span in every band at every corner.
     - ``benches/vco.py`` when it runs at both temperature ends of every corner. Until then the range
       and overlap rows are pending.
   * - 5
     - Six trim bits of 0.5 % cover less than the ring's drift, and a step through a 20 us filter costs
       50 ps at the low-gain corner.
     - Breaks drift tracking
     - Seven trim bits (+-32 %), step at most 0.5 %, tau at least 40 us, hold-off 100 us, ring drift
       target at most 15 %.
     - Not covered yet. The calibration bench (drift error, loss of lock, trim reach) is not built.
   * - 6
     - The slip latch was cleared by the very reference edge that the logic uses to read it, so the logic
       always read a cleared latch and declared lock whatever the phase did.
     - Breaks lock detection
     - A kit flip-flop inside hasvel_pfd registers the slip on the falling reference edge and clears the
       latch. Every flag the logic reads is steady across its rising edge.
     - ``benches/pfd.sp`` at every corner under sign-off (rows pfd_slip_beyond, pfd_slip_inside and
       pfd_slip_covers of ``signoff/hasvel.toml``): a pulse beyond the dead zone gives slip high across the
       next rising edge, one inside gives none.
   * - 7
     - A 2.5 mV preset error already gives a 47 ps difference between model and transistors over the step
       response, and a straight-line tuning law misses by up to 50 mV.
     - Misses model agreement, lock and static error
     - The loop bench runs ten cycles with both pumps off, corrects the preset by the measured frequency
       error over K_vco, and prints the start errors it measured.
     - ``benches/loop.py`` prints the start phase and frequency errors. The model comparison is not built
       yet.
   * - 8
     - Each fC of net charge per cycle on vctrl costs about 25 ps of static error.
     - Misses static error
     - Budget of 0.3 fC per cycle. The detector pump steers its tail current, and the helper pump stops
       switching once the dead zone is on.
     - Static error of the transistor loop in ``benches/loop.py`` at the typical corner. The other corners
       and the mismatch samples of the detector bench are pending.
   * - 9
     - The plan's budgets added to 167 CPU-minutes, with a critical path of 28 minutes.
     - Margin
     - The loop bench measures only its start point, the detector sample uses the sign-off header, and the
       budgets add to about 140 CPU-minutes.
     - The wall time of each CI run is recorded in ``doc/notes/ci-time.md``. The whole transistor loop
       came out at about two hours of one thread for 2.2 us, so the loop bench uses the two-run form
       (``doc/notes/loop-cpu-time.md``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At N = 15 with a ring 10 % slow, a band-search trial runs near 810 MHz and higher under helper
       transients. A divider that drops counts there makes the band look slow, the search walks to faster
       bands and reports band_fail on a good part. The transistor loop starts at 750 MHz or less, so it never
       shows this.
     - Breaks start-up at slow corners
     - The divider must count correctly for every N up to the fastest ring frequency any trial can reach,
       with vctrl at its upper rail. The model's divider gets the measured limit.
     - ``benches/div.sp`` sweeps the highest correct count for each N at the typical corner. The model
       bench measures the transistor divider's top count at every corner (at least 4.0 GHz at tt and ff,
       3.2 GHz at ss, against a fastest ring of 1.64 GHz at ff and 0.97 GHz at ss), and the model's divider
       miscounts beyond it.
   * - 2
     - Software changes nsel while the loop is locked. STATUS still reads locked = 1 at the old frequency
       until a slip is seen, and with relock off no search follows.
     - Wrong lock report
     - Any nsel change while enabled clears locked in the same cycle and restarts acquisition from the
       band search, whatever relock says.
     - The nsel case of the logic test in ``tests/logic``, and the logic bench's case with the C code
       around the model, where N changed from 12 to 15 without reset relocks at 750 MHz.
   * - 3
     - The detector's mismatch samples run at 0.9 V, where the pump's output currents balance best, but
       before trim the loop may sit anywhere from 0.55 to 1.25 V, where the imbalance adds about 10 ps.
     - Misses static error
     - At each corner, the control voltage between 0.55 and 1.25 V with the largest nominal static error is
       found first, and the mismatch samples run there.
     - ``benches/detector.py`` runs every sample at both ends of the control range (0.55 and 1.25 V) and
       reports the worse one, so the 30 mismatch samples of static_error_mismatch are judged there.
   * - 4
     - No configuration checks the drawn detector. A layout that couples a sampling clock to vctrl through
       1 fF more than its complement adds about 45 ps of static error and passes every schematic row.
     - Misses static error after layout
     - A configuration of kind analog for hasvel_sspd with the detector rows on its extracted netlist, and
       the transistor loop with that netlist at every corner.
     - Not covered yet. The drawn detector is not built.

Review of the first transistor loop
-----------------------------------

After the first loop was simulated, its netlists, benches, logic and failure notes were read again with
the sign-off run of that loop, two short runs at the typical corner and a loop calculation from the
measured block figures. The findings are numbered on from the first two reviews.

The logic's helper time departs from the plan's cold-lock budget, which gives the helper 4 us. At ss the
helper had not pulled the divided edge in after 200 reference cycles, and the detector then slipped one
period at the hand-over, which left the divided edge outside a dead zone shorter than the ring's period at
N = 12 and 13. The helper now runs for 400 cycles, and cold lock takes 21.94 us at tt and ss in the model
(``doc/notes/calibration-ss-dead-zone.md``). A slip after the hand-over can still park the divided edge
outside the dead zone, which stays open as review-dead-zone-against-period.

The repair of finding 16 departs from the plan's block table, which gives hasvel_sspd a dummy sampler. The
ring now reaches the sampler only through its own buffers, so the dummy no longer balanced any load, and
its stale charge moved the static error by about 2 ps. This change has not been through a review of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - The sampler sat on the ring's stage-1 nodes. It kicked the ring by about 105 mrad a cycle and,
       with no pump path, pulled the error in by 0.3 to 0.55 of itself each cycle, a second detector
       stronger than the pump.
     - Misses bandwidth, spur and model agreement
     - outp and outn are now buffered copies of stage 1 inside hasvel_ring (two inverters, the first the
       size of a tap's input), and every stage node carries one buffer input of the same size.
     - ``benches/kick.sp`` at every corner under sign-off (rows sampler_kick and sampler_pull). Its own
       runs gave 0.03, 0.14 and below 0.06 mrad with pulls under 1e-4 at tt, ss and ff, and 0.17 mrad at tt
       on the reworked detector. The sampled model carries the kick from ``benches/kick.sp`` at the
       corner. The fitted ring of the settling run carries none, because 0.2 mrad is about 45 fs a cycle.
   * - 11
     - The slip comparators on the held voltage tripped 25 to 50 ps from lock, because the held
       difference moves about 13 mV/ps and their threshold followed the held common mode.
     - Breaks lock, cold lock and the drift rows
     - hasvel_slip now samples the ring's slip taps (stage nodes about 60 degrees either side of the
       sampled edge, each behind a tap buffer) with kit flip-flops at the sampling edge and registers the
       result again on the falling reference edge. The trip point no longer depends on the held voltage.
     - ``benches/slip.sp`` on hasvel_ring at N = 12 and 15 and at every corner under sign-off (rows
       slip_trip_min, slip_trip_quarter, slip_flags_at_60ps and slip_missed). Its own runs put the least
       trip at 201, 118 and 200 ps at tt, ss and ff, with no flag within 60 ps of lock.
   * - 12
     - The detector bench drove the sampler from an inverter stand-in 1.9 times steeper than the ring,
       which kicked less and understated the mismatch.
     - False pass of reference_spur, understated static_error_mismatch
     - The detector bench runs hasvel_ring with bias and trim in the band that gives 700 MHz at the
       corner, takes K_vco from that ring and runs each sample at both ends of the control range.
     - reference_spur and static_error_mismatch in ``signoff/hasvel.toml``. On the ring the spur is
       -70.1 dBc at tt, and the 3 sigma of 30 samples reaches -41.4 ps, which stays pending.
   * - 13
     - The charge gain of 0.039 fC/ps gave a closed-loop bandwidth near 2.8 MHz against 1.7 MHz planned.
     - Misses the bandwidth row
     - The pump's output mirrors divide by 78, since the detector bench's old chord read the gain 25% low
       (``doc/notes/detector-charge-gain.md``). The detector bench gives 0.0175 fC/ps at N = 14 and tt.
     - bandwidth and peaking from ``benches/model.py`` at every corner: 1.06, 1.18 and 1.11 MHz, 1.40,
       1.12 and 1.65 dB at tt, ss and ff (model). The model's fit now samples the running ring with the
       real sampler, and its charge gain agrees with the detector bench within 5 % at tt and ff. At ss it
       reads 60 % high, which stays open as review-charge-gain-agreement. The bandwidth sits near 1.1 MHz
       rather than the planned 1.7 MHz.
   * - 14
     - The settling run took the helper's PFD and pump as behavioural models and started the helper on a
       random divider state, so it dumped charge at the hand-over and slipped.
     - Breaks lock_typical and lock
     - Only the ring and the divider are behavioural. The divider's start count puts the divided edge
       inside the dead zone, and the run prints the helper pulses that survive after the hand-over.
     - lock_typical and lock in ``signoff/hasvel.toml`` at every corner, with
       helper_pulses_after_handover printed. lock_typical is met at tt (7.5 ps), and lock misses at ss
       and ff (pending).
   * - 15
     - The ten transistor cycles judged the sign of the correction from vctrl at the sampling edges,
       which the ripple capacitor's relaxation dominates, and did not start in lock.
     - The second run of the two-run form showed nothing
     - The cycles start from the settling run's end state, and each cycle's net charge into the filter
       (C1 times the zero node's step plus C2 times vctrl's) is judged against the phase error less the
       settling run's static error. Since that end still bleeds the integrator's charge with its phase held
       off the null, the reference is now the null of the detector that the loop bench fits at the corner
       (``doc/notes/loop-handover-standing-drop.md``).
     - transistor_count and transistor_sign in ``signoff/hasvel.toml`` at every corner. The transistor
       deck now takes the detector's, pump's, PFD's and filter's nodes from the settling run's end state.
       transistor_sign is met at every corner, with 10 cycles judged and none wrong
       (``doc/notes/loop-transistor-sign.md``).
   * - 16
     - The detector's static error was -27 ps nominal at tt and -45 ps at ss, the whole margin of the
       drift budget.
     - Misses static_error and drift_error
     - The cause is the sampler's tracking lag (the hold nodes trail the inputs by 10 to 30 ps near
       mid-rail). The hold nodes lost capacitance (pump pair 2 um, fingered switches, the smallest MIM)
       and the dummy sampler, which the ring's buffers made unneeded
       (``doc/notes/sspd-static-error.md``). The detector bench gives -13 ps at tt and -31 ps at ss.
     - static_error_mismatch (3 sigma -36.95 ps at tt, met) and static_error, which the loop bench misses
       at ff with -76.9 ps (pending).
   * - 17
     - The dead zone was made of kit delay cells only and shrank to about 1.05 ns at ff.
     - Helper fires in lock at ff
     - The dead-zone line starts with a res_high_po and MIM stage followed by three delay cells, which
       holds 1.25 to 1.75 ns at tt, ss and ff.
     - ``benches/pfd.sp`` at every corner under sign-off (rows dead_zone_up and dead_zone_dn).


Review of the loop at three corners
-----------------------------------

After the loop ran at tt, ss and ff, the sign-off run was repeated on a clean clone and the sampled model was run
with parameters built from the measured block figures. The loop was then designed again in the model at all three
corners before any cell changed. The findings are numbered on from the earlier reviews.

The detector's repair departs from the plan's block table. hasvel_sspd now samples through a compensated
attenuator at each input, because the pump pair's source nodes hold its degeneration to about 1 V of held
difference whatever its tail current, so a wider range in phase needs a gentler held slope. The ring's sampler
buffers were not slowed, because that moves the sampled crossing against the slip taps. The filter first kept C1
at 40 pF, because with the helper off in tracking the zero node must be charged before the hand-over. It now has
80 pF again, with a bypass across R that is closed only while fll_en is high, so the helper charges the zero node
through about 10 kOhm (``doc/notes/filter-redesign.md``). Neither change has been through a review of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 18
     - The loop had a slow pole of 32 to 43 cycles near the filter zero, and the detector's charge saturated
       at 0.6 to 0.9 fC a cycle, so a 200 ps start slewed and had not settled 80 cycles past the hand-over at
       ss and ff.
     - Misses lock and static_error at ss and ff
     - R is 35 kOhm for a dominant proportional path. The detector's held slope falls to 0.37 of its old
       value through the attenuator, and its mirrors divide by 30 instead of 78, so the charge gain stays and
       the saturated charge rises 2.5 times (``doc/notes/sspd-attenuator.md``). The sink stack is shorter, so
       about 0.2 fC a cycle moves the null late, most at ss (``doc/notes/sspd-null-offset.md``). C1 is 80 pF
       with an acquisition bypass across R (``doc/notes/loop-settling-redesign.md``, attempt 4).
     - The model bench prints settling_cycles at every corner (project row settling, 40 cycles) with
       bandwidth and peaking, and the loop bench gives lock, lock_typical and static_error at every corner.
   * - 19
     - The settling run handed over 200 to 250 ppm off frequency, and the model comparison started from a
       frequency read before the helper acted.
     - False fails of lock and model_agreement
     - The settling run hands over within 25 ppm, read on the first sampling edges after the hand-over, and
       the model starts from that frequency less its own correction for those cycles
       (``doc/notes/loop-handover-frequency.md``). The open run's reading is taken to the zero node, where a
       cycle's mean vctrl sits in lock, because the sampler's standing sink holds vctrl 0.4 mV below it
       between the pump's pulses (``doc/notes/loop-handover-standing-drop.md``).
     - Project row handover_frequency (start_freq_error_ppm within 25 ppm) and model_agreement at every corner.
   * - 20
     - The model's fit read the pump with its inputs at half the supply, while the running ring holds them
       near 1.2 to 1.4 V, so at ss its charge gain was 60 % above the detector bench.
     - Bandwidth row passed at ss on the wrong gain
     - The fit drives the pump at the held common mode of the running ring (``doc/notes/model-fit-common-mode.md``).
     - The model and detector benches both print charge_gain_n14_fc_per_ps at every corner.
   * - 21
     - The helper stayed armed in tracking and fought the detector one ring period out.
     - Misses drift_error at ss
     - fll_en is high only in acquisition. The PFD and its slip flag stay on, and relock goes back through
       acquisition (``doc/notes/logic-helper-off-in-tracking.md``). The ss ramp's 86.8 ps came from a step in the
       model's ring curve between two parabolas, which now blend (``doc/notes/calibration-ss-ramp-curve-step.md``).
     - Logic bench slip cases, the calibration bench's helper_pulses_after_lock, and drift_error at every corner.
   * - 22
     - The sign-off run took 82 to 89 minutes on 8 cores and passed the loop bench's limit on a loaded machine.
     - CI does not land
     - The settling run ends 50 cycles past the hand-over or once settled, the fits and detector samples are cut
       to what their rows need, and sign-off starts no more threads than there are cores (``doc/notes/ci-time.md``).
     - The ``.ci/run`` wall time on a clean clone, recorded in ``doc/notes/ci-time.md``.
   * - 23
     - The comparator note and ramp row overstated ss: no decision near 0.5 V at -40 °C, 1.71 V;
       after a lock at 105 °C the ramp passes 60 ps.
     - Documents only
     - Both state their conditions.
     - Not run; crossings stays pending.
