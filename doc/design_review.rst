Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification, the
architecture and the locked limits and working concrete cases by hand. A second reading
of the plan added R-1 and R-2. The first landing (the whole receiver on the schematic at
four corners) was read again with its waveforms and short runs at corners outside the
locked set, which gave L-1 to L-8. Work on the trim after that gave T-1 to T-3. A reading of the
corners landing with its own short runs gave M-1 to M-8, and a reading of the plan to close
the corners gave P-1 to P-5. Drawing, checking and extracting the mixer core gave D-1 to D-4. A reading of the user documents gave U-1. Each row gives the failing case, how bad it is, what was
changed, and the bench or run that now covers it. "Open" in the last column means the
covering run is not built yet; such items stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - A single-edge TSPC divider changes I while clk2x_p is high, so the 25 % ANDs start
       late and leave a runt in the next slot. At 40 to 100 ps of clock-to-output the I/Q
       error is 5 to 16 degrees, beyond the phase code's reach.
     - blocks image rejection
     - Master-slave divider, master on the falling and slave on the rising clk2x_p edge.
       Each LO pulse is a divider state ANDed with clk2x_p or clk2x_n, so every edge is a
       clk2x edge.
     - ``blk_clkgen_pulses`` (widths, centre spacing, runt) at every corner; ``rx``
   * - DR-2
     - With lo90 a quarter period after lo0 on Q+, the wanted channel has Q leading I by
       90 degrees. An RC-CR sum of I'/R + jwC Q' then cancels the wanted and passes the
       image.
     - blocks function
     - The C branch takes Q' crossed, so the summing node gets I'/R - jwC Q'.
     - ``rx`` at tt (function_tt); ``tpin``'s ``q_lead_deg`` at every corner (quadrature)
   * - DR-3
     - A dominant-pole OTA makes R_F/(1+A) inductive at 5 MHz. Through the 4-path
       transform the port sees about 38 + j46 ohm and S11 is -4 to -6 dB.
     - blocks S11
     - The TIA input impedance is budgeted as a complex number, 230 ohm +/- 15 % with
       the phase within 15 degrees at 5 MHz at every corner.
     - ``blk_tia_zin`` at every corner; ``s11`` at 902, 915 and 928 MHz
   * - DR-4
     - R1 and R_F2 set the summing node near 0.45 V, so a MOS C-branch capacitor sits in
       depletion and follows V_T. A MIM capacitor instead spreads wRC to 0.73-1.31,
       outside the gain code's reach at ff_cold.
     - blocks image rejection
     - A MOS capacitor held in inversion with its own bias of 1 V or more, DC-isolated by
       a series MIM ten times larger, so wRC follows res_high_po alone.
     - ``blk_sum_cr`` (capacitor bias, C/R at 5 MHz) at every corner; ``trim``
   * - DR-5
     - PMOS input pairs at a 0.6 V common mode with pfet_01v8 (V_T 1.0-1.1 V) put the
       common source above a 1.71 V supply at ss_cold.
     - blocks function at ss_cold
     - pfet_01v8_lvt input pairs with L of 0.35 um or more, and a headroom rule for
       each stage.
     - ``op`` (smallest V_DS - V_DSAT of each analog cell, rows ``headroom_*``, 50 mV) at
       every corner; ``rx`` at ss_cold
   * - DR-6
     - Blockers at 25 and 45 MHz reach the vector modulator almost unfiltered, and the
       C branch lifts them 5 and 9 times into the summing node.
     - blocks out-of-band IIP3
     - A per-stage third-order budget in the model, at least 9 dB of blocker filtering in
       the TIAs, and loop gain kept in the summing OTA at 25-45 MHz.
     - ``blk_tia_zin`` prints ``filt25_db``: 6.5 to 9.5 dB over the corners, short of the
       9 dB aim at tt and ff_cold. IIP3 itself waits for the model (open).
   * - DR-7
     - About 800 MOSFETs with three body nodes each and a 5 ps step make one 0.6 us
       transient cost 8-15 CPU-minutes, so sign-off would overrun CI.
     - margin (CI time)
     - KLU and a 20-50 ps step, a 200-transistor ctrl, two-run trim jobs, an s11 bench
       that ends at the vector modulator, and a 200-240 CPU-minute budget.
     - every receiver run prints ``cpu_s``; the README records the sign-off run's CPU and
       wall time, which are well over this budget (see there)
   * - DR-8
     - A run whose operating point fell back to a transient one leaves ctrl metastable
       and lo_en low, so the image window holds microvolts and image rejection reads
       70-80 dB.
     - false pass
     - Every receiver run checks each window (182 lo0 pulses in 200 ns, the reference
       within 1 % of settled, each TIA's 5 MHz output within 2 dB of the wanted
       window's) and prints no figure otherwise. Each run starts from en low.
     - ``rx``, ``tpin``, ``trim``, ``s11``; tests of the DFT with an absent tone
   * - DR-9
     - A reference that settles before the supply reaches 1.71 V gives a negative
       start-up time, which fails a max-only row.
     - margin
     - The time is taken from the event and is 0 where the reference has already
       settled.
     - ``startup`` at every corner
   * - DR-10
     - The untrimmed figure from a summed I-only and Q-only image assumes the modes share
       one operating point.
     - margin (printed figure)
     - Superseded by L-5: the trim no longer runs a normal-mode image at mid codes. Its
       confirming run measures the trimmed image and wanted directly, so a split that does
       not add up shows as a poor trimmed figure. The untrimmed figure is derived from the
       split and the measured wanted and is said to be. The modes do not share one
       operating point exactly: at tt with mismatch the sum missed the normal-mode image
       by 0.2 mV of 0.79 mV.
     - ``trim`` at every corner and sample
   * - R-1
     - The start-up bench compared the reference with its own settled value. A
       beta-multiplier stuck at zero current is "settled" from the start, so the row
       would pass with a dead reference.
     - false pass
     - The settled value now comes from a third copy of the reference started from its
       running state at the same corner, checked against the 20 uA design current.
       Both start-up cases must end within 5 % of it or the bench prints no figure.
     - ``startup``; with the start-up device disabled the bench fails (run at tt)
   * - R-2
     - R_F sized from the OTA gain alone is about 23 kOhm, which gives 44 dB of TIA gain
       against a 20 dB budget. A -20 dBm blocker at 25 MHz then asks for 2 V at the TIA
       output and IIP3 cannot be met, while S11 and the minimum-gain row still pass.
     - blocks out-of-band IIP3
     - R_F is sized from the gain budget (about 1.3 kOhm), a series resistor at each
       OTA input makes up the 230 ohm, and the TIA gain is checked against an upper
       bound as well.
     - ``blk_tia_zin`` (``gain_db`` between 18 and 23 dB)
   * - L-1
     - The trim read the I-only part and the trimmed image 250 ns after en rose, while the
       IF output's DC still ramped, and computed the trimmed wanted from the code law.
     - false pass or fail (binding row)
     - Settled starts (L-2), both confirming windows measured, and every window checked
       against the same window 25 ns earlier (a tenth of the smallest tone read from that
       node).
     - ``trim`` at every corner and sample
   * - L-2
     - Every receiver bench powered up inside its run, so slow reference and common-mode
       nodes still moved in the windows. S11 read 0.25 to 0.3 dB optimistic at ss_hot.
     - margin (reported figures)
     - rx, s11, tpin and trim start from the operating point with en high, ctrl and the
       divider held in reset by ``.ic``. A settled start then showed the RF node at 0.21 V
       behind the input capacitor, which dragged the baseband for 400 ns once the LO
       started: a 20 kohm resistor across each switch holds it at the baseband level. The
       LO's start and every tone change also kicked the C branch's DC-isolation node (a
       time constant of microseconds), so the decks raise each tone after the LO starts and
       cross-fade tone changes. Power-up stays shown by a wake-up bench.
     - ``rx``, ``s11``, ``tpin``, ``trim``; ``wakeup`` at every corner
   * - L-3
     - At crossed corners (fs, 85 C, 1.71 V; ff, 85 C, 1.71 V) the TIA input impedance left
       its budget and the CMFB pairs and cascodes of the TIA, vm and summing TIA lost their
       headroom.
     - blocks function at supported conditions
     - See the README's crossed-corner section for what was mended and what stays listed.
     - ``make crossed`` (``benches/crossed.toml``); rows with ``at`` on ``op`` and
       ``blk_tia_zin`` where the sign-off reaches the case
   * - L-4
     - The noise estimate froze one mixer path, so the source saw the TIA's 230 ohm and the
       25 pF input capacitor directly and the figure read 32 dB.
     - wrong figure (stretch row)
     - Not mended yet: the 4-path equivalent source comes with the model.
     - Open (``noise`` still prints the frozen-path figure)
   * - L-5
     - The trim solved its codes from the TIA outputs, which a tester cannot see, and
       combined phasors of separate runs.
     - production procedure not producible
     - The image's I-only and Q-only parts are read at the test pins in one run, phase
       referred to the RF source. The phase code's I-signal term uses the C/R ratio that
       the two parts imply; a test shows that 10 % error in it leaves the image more than
       50 dB down. Inside the receiver the gain code first moved the image 0.68 to 3.7 times the
       block law (T-2), and at ff_cold the image windows wandered (T-3); with both mended
       the trim meets 36 dB in all eight jobs.
     - ``trim``; ``tests/test_trim.py``
   * - L-6
     - en low left the vector modulator on (774 uA, tail gate floating), and a fallen-back
       operating point went unnoticed.
     - product bug; false operating points
     - en gates i_en, q_en and tbuf_en in ctrl, so the vector modulator's own off state
       applies. Every receiver run fails where its log shows a transient operating point.
     - ``wakeup`` (supply current with en low) at every corner; every receiver run
   * - L-7
     - The switch-gate edge was 59.5 to 59.7 ps at ss_hot with mismatch, before any drawn
       wiring, and the block testbench left out the 45 fF LO line of the top level.
     - margin at layout
     - Larger final inverter and pre-driver, and the LO line on the testbench: 47.6 ps at
       ss_hot, 48.1 to 48.3 ps with mismatch. The spacing with mismatch (up to 1.6 degrees)
       is left to the phase code, whose room the trim prints. With the drawn gate wiring
       (extracted mixcore): 51.5 ps at ss_hot in the CI run of commit a2d3120 (D-4).
     - ``blk_clkgen_pulses`` on the extracted mixcore; ``trim.pcode_room``
   * - L-8
     - CI took 6,990 s of 7,200 s on 8 cores; a 2-core machine would need about 6 hours.
     - CI cannot land on a 2-core machine
     - Settled starts, windows placed by measured settling, two-run trim jobs, a
       breakpoint-free clk2x source and reltol 2e-3 (half the time points for the same
       figures), and loop sweeps at 10 points a decade. Half-cycle windows were tried and
       dropped (Design failures). rx, trim and the wake-up bench run on a fixed grid of a 32nd
       of a clk2x period (T-1, T-3), because the 25 ps step left 0.3 to 0.9 mV of numerical
       error near 5 MHz, the size of the image. The budget is not met: 516 CPU-minutes in the run of commit 1ac16e3; the
       README gives the CPU time per bench and the gap.
     - ``.ci/run`` prints its CPU total against the budget; ``tools/cpu.py`` per bench
   * - T-1
     - With a 25 ps maximum step, the receiver's outputs carry 0.3 to 0.9 mV of numerical
       error near 5 MHz with no tone applied, the size of the image: rx read (54, 0) at
       206 uV and failed its drift check, and the trim's images were not readable.
     - false fail or pass (binding rows)
     - rx and trim stepped at a 33rd of a clk2x period (16.65 ps), which left about 1 uV at
       tt but not at ff_cold (T-3); they now run on a fixed grid of a 32nd.
     - ``rx`` and ``trim`` at every corner; no-tone runs recorded in Design failures
   * - T-2
     - The vector modulator's code-law bench reads the cells' currents into a short, but in
       the receiver the gain code moves the summing TIA's output 0.74 times the law between
       codes 52 and 56 and 2.2 % (law 0.39 %) between 63 and 64, so the trim, which trusts
       the law, misses the null.
     - blocks image rejection after trim
     - The cause was the I and Q main cells' output conductance: signal at the outputs
       returned through each cell's shared source node to whichever output the code chose.
       Those cells now reach the outputs through lvt cascodes (the Q main cell's steering
       switches are the cascodes), their pairs' bodies on vdd for room; the LSB and phase
       cells got 1 um pairs and retuned weights, and the Q' load is 1.35 k to keep C/R at
       1.05. The summing TIA's output now follows the law to 0.59 to 0.99 % over codes 40
       to 88 against code 64 (4.8 % before, at tt); the Q LSB cell's bits still read some
       15 % light under load. In the CI run of commit 586e594 the trim gives 43.0 to 55.2 dB
       at tt, ss_hot and ss_cold (29.5 to 40.4 dB before).
     - ``vm_gain_law_loaded`` (blk_vm_law, every corner, met); ``image_rejection`` (trim),
       met in all eight jobs once T-3 was fixed
   * - T-3
     - At ff_cold the image window's phasor wanders by tens to hundreds of microvolts from
       one window to the one 25 ns later (the trim's run B at 360 ns: 213 and 141 uV against
       tolerances of 42 and 33 uV; rx at ff_cold 18 to 143 uV, inside its tolerance for a
       4.2 mV image).
     - blocks image rejection after trim at ff_cold
     - Numerical: at ff_cold's sharper edges the truncation-error control still cut some
       of the 16.65 ps steps, so the grid differed between LO cycles and between the four
       phases (Q/I 0.984 at -90.6 degrees with no mismatch). The receiver decks now run on
       a fixed grid, a 32nd of a clk2x period with trtol 20, so each LO phase sees the same
       grid every cycle: Q/I 0.9999 at -89.98 degrees, windows 25 ns apart within 1 uV, and
       within 0.5 % and 1.6 degrees of a 96th-period step.
     - ``rx``, ``trim`` and ``wakeup`` at every corner; ``image_rejection``
   * - M-1
     - en low did not turn the clock generator off. With clk2x running its divider and
       input buffers drew 639 to 727 uA, and with clk2x stopped the dynamic latches and the
       divide-by-8 floated: from an operating point without the reset ``.ic`` the en-low
       current read 32 uA at tt, 91 uA at ff_cold and 216 uA at tt with gmin 1e-15. The
       off_current row passed only because the wake-up bench held the ``.ic`` state.
     - product bug; a project row passed falsely
     - en now reaches clkgen. Its first input stages are NAND gates with a delayed copy of en
       (run), so every internal clock parks low, and run resets every dynamic node: the
       divide-by-2 latches, the enable latches and the divide-by-8 toggles, to the states the
       receiver benches start from. run falls 5 to 10 ns after en, so ctrl's lo_en and the
       enable latches gate the LO first and the last pulses stay whole. The en-low current
       is now leakage with clk2x stopped or running, and the TIAs' lift dividers that hold
       the baseband at vdd/3 with en low (15.4 to 22.5 uA in the run of commit b8d8761),
       where the clocked figure was 639 to 727 uA.
     - ``wakeup`` at every corner: off_current and off_current_clocked from an operating
       point without ``.ic``, solved at two gmin values
   * - M-2
     - Forty samples of ``blk_tia_zin`` at tt gave a TIA gain sigma of 0.27 dB, about 4.5 %
       on Q/I, because R_F and the input resistors were a few short units whose end
       resistance carries most of their mismatch. At the two C/R crossings (1.277 and
       0.841) a few percent of parts would have missed 36 dB.
     - yield on a binding row at supported conditions
     - Each input resistor is two groups in series of seven short 0p69 units, each its own
       device, R_F is one long 1p41 unit, and the bias mirror is 16 times larger. Over 30
       seeds at tt the gain sigma is 0.051 dB (0.293 dB before on the same seeds, 0.075 dB
       with a first build of 95 short 0p35 units a TIA, which cost the whole-receiver runs
       5 % more time than the 37 now), so Q/I spreads 0.83 %. The gain code's reach leaves
       5.3 and 6.1 sigma of that at the two crossings.
     - ``make tia-spread`` (30 seeds at tt, recorded in the README); ``blk_tia_zin``,
       ``loops`` and ``op`` at every corner
   * - M-3
     - CI used 516 CPU-minutes, three times its budget, because the fixed grid doubled the
       cost of a simulated nanosecond.
     - CI cannot land on a 2-core machine
     - rx runs at tt alone, gain and function come from the trim, each trim job is one
       ngspice session, image windows are extrapolated, tpin and the trim's windows are
       placed by measured settling, run A's windows are extrapolated as well, the receiver
       benches start with lo_en released, the TIA holds 37 resistors instead of 95, the
       power-down ties are only those the en-low point needs, and the wake-up bench runs only
       as long as its corner needs. The README gives the budget bench by bench. 355.3
       CPU-minutes and 2,980 s in the run of commit b8d8761 (478.0 in the run of commit
       6b71644).
     - ``.ci/run`` prints its CPU total; ``tools/cpu.py`` per bench
   * - M-4
     - The receiver decks resolve an LO edge with about three grid points.
     - accuracy of every receiver figure
     - The 32nd-period grid stays. S11 at ss_hot, 902 MHz reads -10.543 dB on it and
       -10.509 dB on a 64th-period grid (1.5 times the CPU).
     - the one s11 run recorded in the README
   * - M-5
     - The TIA's blocker rejection at 25 MHz is 6.2 to 8.1 dB against the plan's 9 dB.
     - margin on the IIP3 row
     - Carried into the model's third-order budget.
     - Open: the model is not built yet
   * - M-6
     - The headroom check skipped every device below threshold, so a weak-inversion device
       in triode passed.
     - a check that could not fail for a class of devices
     - Conducting devices below threshold (50 nA or more) are held to a V_DS of 4 kT/q
       plus the row's 50 mV, at the corner's temperature. The sign of V_GS is now read as
       ngspice prints it for pfets, which had counted off steering switches as conducting.
       The smallest such V_DS is 395.6 mV (the test buffer's input pair, ff_cold at 85 C,
       1.71 V), and only the test buffer's figure moved.
     - ``op`` at every corner; ``tests/test_opcheck.py``
   * - M-7
     - S11 is set by reactance, so the RF node's capacitance and the crossings matter.
     - margin at layout
     - ``make crossed`` runs s11 at 902, 915 and 928 MHz at all 14 crossings: every one
       meets -8 dB, the worst -10.27 dB at fs, 85 C, resistors high, 928 MHz.
     - ``benches/crossed.toml`` (run on the schematic's mixcore, not again since); s11 with
       the extracted mixer at every corner: -9.82 dB at worst (ss_hot, 928 MHz, CI run of
       commit a2d3120)
   * - M-8
     - The trim's run A read its Q-only window about 0.8 % short of its settled value, the
       size of a trimmed image, and PWL pins shifted the fixed grid's phase.
     - accuracy of the binding row's figure
     - Run A's windows are read four times, 10 ns apart, and extrapolated like the image
       where they have not settled, with the two estimates held to 0.1 % of the tone; in long
       design-time sessions they land within 0.009 % of the settled phasors at every corner.
       The mode and code pins move on raised-cosine edges, which set no breakpoints.
     - ``trim`` at every corner and sample: 52.3 to 61.5 dB after trim in the run of
       commit b8d8761 (39.8 to 58.4 dB in the run of commit 6b71644)
   * - P-1
     - A static reset of the divide-by-2 and enable latches alone leaves the divide-by-8
       dynamic, so clk_ctl and ctrl's clock pins float with en low.
     - power-down not real
     - The divide-by-8 toggles are cleared by run as well, and with the clock parked low every
       node of each flip-flop is set from its output. clk_ctl starts 1.2 to 1.6 ns after en.
     - ``wakeup``'s en-low operating-point check at every corner
   * - P-2
     - Floating nodes do not stop an operating point from converging, so a single solve
       cannot show that en low is a real off state.
     - a project row could pass falsely
     - The wake-up bench solves its en-low point without ``.ic`` at gmin 1e-12 and again at
       1e-15, and fails unless the supply current agrees within 1 uA and each of the 103
       gate-driving nodes of clkgen and ctrl within 10 mV, with none between 20 % and 80 % of
       vdd (rows off_point_current and off_point_nodes). At tt and ss_hot the two points agree
       to 0.5 nA and 0.3 uV. At -40 C the whole receiver's 1e-15 solve converged only by
       ngspice's transient continuation, which is no DC point, because the vector modulator's
       bias nodes floated with en low. Its bias lines, pair sources and cascode nodes are now
       tied to a rail with en low (21 devices), and the point converges directly at every
       corner: 0.52 nA and 0.31 uV at most in the run of commit b8d8761.
     - ``wakeup`` at every corner
   * - P-3
     - The CPU figure did not follow from the numbers: eight trim jobs of 1.4 us alone are
       some 250 CPU-minutes.
     - the CPU bar could not be met with the levers named
     - The budget is built bench by bench from measured CPU-seconds per simulated
       nanosecond and planned nanoseconds (README). The eight trim jobs took 237 CPU-minutes
       in the run of commit b8d8761, 10,464 ns at 1.36 CPU-s per ns.
     - ``.ci/run``'s CPU total: 355.3 minutes
   * - P-4
     - Quadrature read from the trim's image phasors turns the Q TIA's own phase error the
       other way, so a failing part can pass.
     - a project row could pass falsely
     - The quadrature row reads tpin, which drives the wanted tone at every corner without
       mismatch, on the fixed grid.
     - ``tpin`` at every corner
   * - P-5
     - With gain and function on the trim, a failed image check would void met gain rows.
     - met rows fail for an unrelated cause
     - The trim prints gain_db once the wanted window passes its own checks. A failed image
       window drops only ir_db and ir_untrimmed_db, and a failed run A voids the job.
     - ``trim`` at every corner and sample
   * - D-1
     - The first drawing tied each switch row's dummy fingers to bb. Magic's netlist then
       gave one dummy the row's whole bb diffusion (29.3 um2) besides the switch fingers'
       own share, about 70 % more junction on bb than is drawn, and likewise 13.1 um2 more
       on the switch-gate net at the pfet's drain-end dummy.
     - wrong loads after extraction (a slower gate edge, more capacitance on bb)
     - Every dummy's gate and outer strip are on its row's tap supply; the switch's and the
       pfet's drain-end dummies are off devices in the schematic and in LVS. The areas now
       add up to the drawing.
     - ``signoff/mixcore.toml`` lvs; ``tests/test_layout.py``
   * - D-2
     - A bench that probes a net inside mixcore through the top level
       (``v(xtop.xmix.x0.gate)``) finds no such vector on the extraction, whose flat
       netlist names it x0_gate; tpin at ss_cold stopped on it.
     - voided receiver runs
     - Each switch gate is a net of mixcore's own level, x0_gate to x270_gate in the
       schematic as in the extraction, and the benches and the trim probe those names.
     - ``rx``, ``tpin``, ``trim``, ``s11``, ``wakeup``, ``blk_clkgen_pulses`` on the
       extracted core at every corner
   * - D-3
     - Magic writes one MOSFET a finger: 140 against the schematic's 12. At about 0.15 %
       of a whole-receiver run a MOSFET, that is some 20 % more CPU in rx, tpin, s11 and
       the trim (about 60 CPU-minutes), more than the 50 left under the 400-minute budget
       after the run of commit 0de445d.
     - CI over its CPU budget
     - ``tools/join_fingers.py`` joins the fingers that share four nets and a size into one
       device with w summed and nf the count, and leaves out devices wholly on one supply
       (20 MOSFETs); signoff matches that netlist to the schematic before every run.
     - ``signoff/mixcore.toml`` pex and lvs; ``tests/test_layout.py``; ``.ci/run``'s CPU
       total (368.8 minutes in the run of commit a2d3120)
   * - D-4
     - Each switch-gate net carries 27.7 fF of drawn wiring against the schematic's 15 fF
       estimate, mostly from the pfet's own drain strips beside its source strips and the
       gate wire over the tap column; lo_edge at ss_hot moved from 48.4 to 51.5 ps (CI runs
       of commits 0de445d and a2d3120), and by 2.0 to 4.1 ps at the other corners.
     - margin at layout (L-7)
     - The bars that collect the strips are no wider than their vias, and the tap column
       under the gate wire is li of one contact's width. The margin left is held by the row.
     - ``blk_clkgen_pulses`` (lo_edge) on the extracted core at every corner;
       ``blk_mixcore`` (switch_gate_edge)
   * - U-1
     - No user document gave the code pins' format; pcode in offset binary puts zero at
       -5 deg, which leaves 27 dB image rejection (calculated).
     - user error
     - README states the code formats, laws and mode decode.
     - ``vm_phase_law`` (pins 1000000: -5 deg)
