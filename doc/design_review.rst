Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation only. The
first review found findings 1 to 13, the second found R1 and R2. Findings 14 to 21 came from a
review after the whole converter had landed, from its netlists, one ss_cold waveform and short
trial runs. Findings 22 to 26 came from a review of the plan for the work after the specification
(drawn leaves, noise-shaping mode, macro), and findings 27 to 31 from a review of the plan for
the controller's power, the drawn analog level and the macro, in which the reviewer also
synthesised the controller and probed it alone in ngspice. Findings 22 to 31 belong to parts that
are not built yet, so each names the run that will cover it and stands open until then. Each row
names the test or run that covers it. Since every analog leaf was drawn, each converter run
named here simulates the whole analog core extracted (the extracted core).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - A deck opens with a switching event, because d_cosim starts every output at 0 and the
       operating point is solved before the RTL's reset values arrive; a symmetric latch can
       also solve at mid-rail.
     - high
     - Every controller output at 0 is the power-down state (``rtl/kaistep_sar.sv``). The
       comparator's output latch gets an ``.ic``. The power-down current is averaged over the
       last 1 us in whole clock periods.
     - ``tests/test_cosim.py`` (outputs at 0 for the first 100 ns); own rows
       ``dc_codes_start_quiet``, ``wakeup_start_quiet`` and ``powerdown_start_quiet``;
       ``powerdown``.
   * - 2
     - With the default adc_bridge band Icarus sees an x on each edge and the cycle counter
       steps twice per clock.
     - high
     - Every controller input enters through an adc_bridge with ``in_low = in_high = vdd/2``
       (``spice/kaistep_ctrl.spice``).
     - ``tests/test_cosim.py`` (one DONE every 16 clock periods); ``dc_codes``.
   * - 3, 12
     - The computed weights left the dummy out of the side's capacitance, a 1 LSB error on an
       ideal array.
     - high
     - The side's capacitance counts the nine groups and the dummy. The recovery takes
       ``w_dummy = 2`` as a constant, so a unit moved to the dummy shows as a weight error.
     - ``tests/test_weights.py`` (ideal and faulted thresholds); ``weights``.
   * - 4
     - A StrongARM has no DC operating point in its integration phase, so ``.noise`` divides
       by the latch's loop gain or runs on a decided latch.
     - high
     - The noise deck holds the latch devices off and the integration nodes at their
       mid-integration bias, prints that bias and fails when it is unbalanced or at a rail,
       with optran off and the default solver.
     - ``comparator_noise``.
   * - 5, 7
     - The planted circuit faults of the first plan could not fail their rows.
     - high
     - The circuit faults are the comparator's input pair at the symbol's default size and,
       after finding 15, the drivers of the groups of 16 and 32 swapped on the P side.
     - The fault ``comparator_pair_default_size`` in ``signoff/kaistep.toml``, caught by
       ``comparator_offset_sigma``, and the fault ``drivers_16_32_swapped``, caught by
       ``sndr_model`` (finding 15).
   * - 6
     - CI did not close near 30 minutes.
     - high
     - Every bench is one single-threaded process, converter decks start precharged by
       ``.ic``, the weight searches step one ngspice process (``kaistep/converter.py``), and a
       conversion is held to 0.5 core-minutes.
     - The wall time of each bench at one corner, in ``README.md``; ``.ci/run`` prints the time
       of the whole test run. The weights bench prints its CPU seconds a conversion.
   * - 8
     - A unit of the group of 64 moved to the dummy net is invisible to the weights row,
       which reads the same extraction.
     - high
     - The layout fault is caught by LVS of the drawn array's own configuration.
     - The fault ``dac_unit_to_dummy_layout`` in ``signoff/kaistep_dac.toml``, caught by
       ``lvs``.
   * - 9, 13
     - The unit's mismatch was taken from the combined models alone (0.47 %*um), against
       2.8 %*um in the sky130_fd_pr model.
     - medium
     - The unit is sized for the larger figure, and the yield equation is compared with a
       direct Monte Carlo of the array before the unit is frozen (finding 16).
     - ``make yield`` and ``make yield-mc``, recorded in ``doc/yield.md``.
   * - 10
     - Switches that pass VCM are off at ss_cold, so dc codes miss by 25 to 60 LSB there.
     - high
     - Every switch that passes VCM (drivers, dummy, top switches) is an NMOS bootstrapped to
       VCM + VDDA and sized for its group.
     - ``dc_codes`` and ``wakeup`` at ss_cold; ``driver_settling`` at every corner, with the own
       rows ``driver_msb_settling_up`` and ``_down``; ``make driver-settling`` at ss_cold. The
       drawn input bootstrap's own row ``bootstrap_gate_drive`` (at least 1.2 V of boosted drive
       at the end of tracking) and the input switch's ``input_switch_on_resistance`` (at most
       1 kohm at that drive), each on its extraction at every corner.
   * - 11
     - Shorting the bootstrap capacitors in power-down joins VDDA to VSSA.
     - high
     - In power-down the capacitors keep their charge with the ground-side charging switch
       open (CHGEN low).
     - ``powerdown``, which prints each supply's and reference's current.
   * - R1
     - After a long power-down the bootstrap capacitors are empty, but the wake-up deck
       started them charged, so it could not see a slow recharge.
     - high
     - The wake-up deck starts every bootstrap capacitor at 0 V with PD high. Each bootstrap
       recharges through plain switches within one hold phase, with no multi-cycle pump. The
       first conversion after PD falls is not claimed valid.
     - ``bootstrap_start``, the sampling front end alone from empty capacitors (at ss_cold
       each capacitor holds 1.62 V, the whole supply, after the first hold phase); ``wakeup`` at
       every corner, with the own row ``wakeup_bootstrap_charge`` (each
       capacitor's charge when the second conversion's tracking starts, at least 95 % of its
       settled charge). The first conversion after a wake from empty capacitors gave codes 512,
       511 and 0 at tt, ss_cold and ff_hot against 900, and the second gave 900.
   * - R2
     - With an untrimmed offset beyond 4 LSB every threshold search ends at the same window
       edge, the edges cancel, and ideal weights are reported for a faulty part.
     - high
     - The offset is measured first by a wide search at one forced code and every window is
       centred on it. A search whose interval ends were not decided both ways fails.
     - ``tests/test_weights.py`` (10 mV offset with an MSB 1 LSB wrong; a missed window
       fails); ``weights``, with the own row ``weights_window_margin`` (every narrow search
       ends at least 0.5 LSB inside its window).
   * - 14
     - The weight search read the first test-mode decision, 31 ns after every group had moved,
       which at ss_cold has not settled (0.203 LSB of MSB weight error, 0.3 allowed). The
       FORCE[9:1] = 255 threshold still lay 0.28 LSB low when the last decision was read.
     - high
     - The search reads the last decision of the conversion (cycle 14). The remaining 0.28 LSB
       was traced to the simulator's tolerance on the comparator's small-input decision, not to
       the circuit, and the weights bench runs the comparator's evaluation of that decision at
       ``reltol=1e-4`` (design notes, 'Thresholds at ss_cold lay 0.28 LSB from their ideal plus
       offset' and 'CI took 53 minutes once the model and the flow were in').
     - ``weights`` at every corner, with the row ``msb_weight_error`` against weights computed
       from the extracted array; the ss_cold figures before and after are in the design notes
       and the README.
   * - 15
     - Leaving out the comparator's integration capacitors cannot fail a model row: the noise
       deck then gives no figure, and no comparator slip moves the noise far enough.
     - high
     - The model's fault becomes the drivers of the groups of 16 and 32 swapped on the P side,
       caught through the weights of the model's parameter run.
     - The fault ``drivers_16_32_swapped`` (``tests/faults/drivers_16_32_swapped.patch``),
       caught by ``sndr_model`` in the faults check of the CI run of c0376fe: 31.2 dB at every
       corner and sample, against 60.3 dB at least without it.
   * - 16
     - The unit was not frozen: the yield equation allows 2.58 % for 99 % at ENOB 9.5 and the
       array's Monte Carlo 1.35 %, and the 2 µm unit gave 98.5 %.
     - medium
     - The Monte Carlo stands, and the unit is frozen at 2.21 µm (σ 1.281 %, 5.2 % margin,
       99.4 %). Driver settling, the comparator benches' array and the power were run again.
     - ``make yield-mc`` (``doc/yield.md``); ``tests/test_yield_model.py``; the rows
       ``driver_msb_settling_up`` and ``_down`` and ``analog_power`` at every corner.
   * - 17
     - The offset bench ramped only ±48 mV, so a sample with a larger offset gave no figure.
     - medium
     - The ramp spans ±104 mV at 0.72 mV a decision, and the measurement refuses a ramp short of
       ±100 mV or coarser than 0.75 mV.
     - ``tests/test_comparator_offset.py``; the fault ``comparator_pair_default_size``, caught by
       ``comparator_offset_sigma`` with a figure for every sample.
   * - 18
     - Normalising the model's group steps by the nine switched steps, or by the bottom-plate
       step, misses the top-plate parasitic and the dummy.
     - high
     - All ten groups are stepped in the parameter run and normalised by the sum of the ten
       steps, and the offset is referred to the input by the same gain.
     - ``tests/test_parameters.py`` (a synthetic array with 0.5 pF of top-plate parasitic and a
       dummy, and both slips shown caught); ``model_agreement`` in dc_codes at every corner
       (0 LSB, the code 1018 included, CI run of c0376fe) and the own row
       ``model_thresholds`` (at most 0.167 LSB).
   * - 19
     - The layout pitch did not follow from the rules: 3.5 µm leaves 1.02 µm between 2.21 µm
       MIM bottom plates, against capm.2b's 1.2 µm.
     - medium
     - The row pitch is 3.69 µm (capm.2b and capm.3), the column pitch 5.13 µm with a six-track
       met2 channel.
     - ``signoff run signoff/kaistep_dac.toml``: DRC in Magic's full rules and the KLayout
       deck, LVS, and the row ``dac_ratio_error``.
   * - 20
     - CI time was undercounted once the faults check and the array's own configuration are
       added.
     - medium
     - The two configurations run side by side (``make signoff``), and the weights bench's
       offset search spans ±16 LSB.
     - The CI time in the README.
   * - 21
     - The README said each input switch is scaled with its group, and every group has the
       same 4 µm switch.
     - low
     - The README's block table says what the schematic holds.
     - Reading the README against ``xschem/kaistep_input_switch.sch`` and
       ``spice/kaistep_core.spice``.
   * - 22
     - The first noise-shaping loop had no zero at dc. With the integration capacitor in series
       between the top plate and the comparator, the search nulls the top plate plus the stored
       voltage, and the transfer is 1 / (1 + g z^-1): a dc input a fraction of an LSB above a
       transition gives identical codes.
     - high
     - A second comparator input pair with gain G reads the integration capacitor, the residue
       is taken on C_R and shared onto C_INT, and NTF = (1 - α z^-1) / (1 - (α - G β) z^-1)
       with its zero at α near 0.8. Not built yet (noise-shaping mode).
     - Open: the 32-code dc bench in NS mode, on the model first and then on the transistors.
   * - 23
     - The dummy move of the tenth decision was a whole LSB, because one UPD and DND pair moves
       both dummies, so ±0.5 LSB reaches the output unshaped (in-band SNDR at most 69 dB).
     - high
     - Separate P and N dummy lines, the N dummy held at VCM in NS mode. Not built yet
       (noise-shaping mode).
     - Open: the parameter run's step of the NS dummy move, half that of group 1.
   * - 24
     - A series bypass switch would be closed in power-down and in every normal conversion, so
       its VCM bootstrap never recharges, and a plain NMOS at VCM is off at ss_cold.
     - high
     - No switch in series with the comparator input, and every VCM switch of the residue leaf
       recharges its bootstrap in a phase in which it is open, in both modes. Not built yet
       (noise-shaping mode).
     - Open: wakeup with NS low and high at ss_cold and ff_hot.
   * - 25
     - The mode's budget had no margin: kickback on a floating node in series with the top
       plate, the kT/C of a 0.5 pF capacitor at 85 °C and the in-band harmonics of ±0.08 LSB
       of INL were each undercounted.
     - medium
     - In-band noise and harmonics budgeted apart (3.5e-9 V² each), the mode's own row at
       76 dB, and its SNDR given with the four MSB weights corrected from the test mode's
       recovery as well. Not built yet (noise-shaping mode).
     - Open: the model's NS record at 10 kHz and 2 kHz over every sample.
   * - 26
     - Clock gating cannot take the controller to 20 µW: of 78.1 µW the flops take 36.4, the
       clock tree 26.5 and the logic 15.2, and 15 of the 53 flops are clocked every cycle.
     - medium
     - Gate the 38 flops that load once or twice a conversion, measure, then set the
       controller's own row from the gated figure. Not built yet (macro and controller power).
     - Open: the flow bench's power on the gated netlist.
   * - 27
     - The clock-gate table lost loads that the controller makes: UP and DN cleared on the edge
       into cycle 15, DEC cleared on the edge into cycle 0 after a test conversion, and CHGEN set
       on the first edge after hold falls. Conversion 2 of dc_codes would see about +95 LSB
       instead of -411.5 LSB, and the bootstraps would never charge.
     - high
     - Each gate's enable is the RTL's own load condition for the registers behind it, and a
       lockstep bench compares the gated and the ungated controller after every edge, CHGEN
       included. Not built yet (controller power).
     - Open: the lockstep bench, the logic bench and wakeup at three corners.
   * - 28
     - The gated power estimate left out the clock tree's share of each free-running flop and
       the closed gates' own energy, so eight free-running flops and the logic already reach
       the first estimate's upper bound.
     - medium
     - Three or four gates, decision registers taking CMP directly behind their gate, an
       estimate of 30 to 50 µW, and the controller's own row set from the measured figure. Not
       built yet (controller power).
     - Open: the flow bench's power on the gated netlist.
   * - 29
     - The macro's own row with the controller as extracted transistors cannot run in CI: about
       2,950 transistors, over 40 s of CPU time a clock period at ``reltol=1e-4``.
     - high
     - The macro's row is its whole power-down current from a short transient with CLK
       stopped, one conversion with the controller as transistors is a recorded make target, and
       the converter rows keep the controller in d_cosim. Not built yet (macro).
     - Open: the macro's row at three corners and the make target's record.
   * - 30
     - A timing model written from the routed controller carries the controller's ports and
       internal lines, not the macro's pins, so a chip flow cannot bind it to the macro's LEF.
     - medium
     - The model is written from a gate-level wrapper whose ports are exactly the macro's
       digital pins, and a test holds its pin list to the LEF's. Not built yet (macro).
     - Open: that test.
   * - 31
     - The N driver row mirrored about the array's axis misses the N bottom-plate buses by
       1.6 µm, because the two sets of buses are not mirror images.
     - low
     - The N row reflects the cells only, each N tap is drawn to its own bus, and every tap
       rises under a column. Not built yet (drawn analog level).
     - Open: LVS of the drawn analog level's own configuration.
