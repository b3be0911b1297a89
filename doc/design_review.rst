Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand
calculation only. A second reading of the plan added C1 to C4, and a third
reading, of the plan for the drawn core, the model and the control logic,
added D1 to D5, and a fourth, of the plan for the bias trim, the TURBO range
and the merged extraction, added E1 to E7. Each finding
below names the failing case, the fix that the design carries, and the row or
run that covers it. Rows are those of ``signoff/galia.toml`` and the locked
limits it includes.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 32 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - The triode feedback PMOS saturates at a few uA when its gate cannot go
       below VSS, so the threshold current and every one fall into the diode
       NMOS and the levels drop by 0.3 V to 0.4 V at ss_cold.
     - Each feedback set has an rppd in parallel that bounds R_F. The PMOS has
       a long channel in its own n-well tied to IN. Only the FAST rppd has a
       series switch, a long NMOS at the OUT end.
     - levels bench at every corner, fast_20u and slow_4u
   * - R2
     - serious
     - An inverter of 1.3 mA loads IN with about 0.4 pF and gives 170 MHz to
       310 MHz against 350 MHz.
     - The inverter is sized for R_F (C_F + C_T/(1+A)) below 65 fF at
       7 kOhm, about 0.5 mA.
     - tia_bw_fast and tia_bw_slow, from the loop bench at every corner
   * - R3
     - serious
     - After a 200 uA one the output recovers on the saturated PMOS's current
       in 0.8 UI to 1.7 UI, so a lone zero is lost.
     - The rppd carries the recovery current, and the diode NMOS's length sets
       the excursion. Recovery is 0.59 UI at ss_cold against the aim of
       0.35 UI, so it stays on the pending list as tia_recovery.
     - fast_200u, fast_200u_mismatch
   * - R4
     - serious
     - With GATE clamped to VSS each inverter's NMOS holds the whole supply and
       leaks 2 uA to 4 uA at ff_hot.
     - A minimum-length footer under each inverter, off in power-down. The
       clamp now pulls GATE to VDD (C1).
     - pd_current
   * - R5
     - serious
     - Without R1's fix the TIA levels fall below the gate-source voltage of
       PA1's pair at ss_cold.
     - With R1's fix the levels stay near the trip point. PA1 keeps an NMOS
       pair with a long channel. Its tail node is still 29 mV to 65 mV at
       ss_cold, so it stays on the pending list as pa1_tail_headroom.
     - levels bench (PA1 tail node), fast_20u and slow_4u at ss_cold
   * - R6
     - serious
     - The replica input carries much less capacitance than the TIA input,
       so the replica loop has about 32 degrees at ss_cold.
     - RIN is loaded with a 217 fF cap_cmim in galia_rcf.
     - replica_pm
   * - R7
     - serious
     - Phase margin is not monotonic in the DC input, and the locked rows test
       only 0 and 200 uA.
     - The project's own row tia_pm_sweep covers 0, 2, 4, 10, 20, 50, 100 and
       200 uA in both ranges.
     - tia_pm_sweep
   * - R8
     - serious
     - A loop gain that never reaches 0 dB makes a crossover measure fail and
       voids a stable loop's run.
     - The loop gain is computed in ``tools/loopgain.tcl`` from Tian's two
       runs. With no crossing it prints pm_deg = 180 and the DC loop gain.
     - tests/loopgain.test.tcl, including a loop below 0 dB
   * - R9
     - serious
     - Two PRBS7 periods per run would take CI past 120 minutes on 2 cores.
     - One PRBS7 period after the wake-up window, the time step tied to the UI,
       and the CPU time of one run per range measured.
     - CPU times in the README
   * - R10
     - minor
     - An rppd bias resistor leaves IREP PTAT, about -29 % to +31 % over
       corners.
     - The beta multiplier's resistor is rsil.
     - bias_start prints irep_ua at every corner
   * - R11
     - minor
     - A fixed 10 uA noise input saturates the chain when IREP is low.
     - The noise bench finds the input current that puts the TIA output on the
       reference and runs .noise there.
     - fast_noise, slow_noise, tests/noise.test.tcl
   * - R12
     - minor
     - In power-down the replica filter charges to VDD, so DOUT reads ones for
       a while after release.
     - Wake-up is simulated from the power-down state.
     - wakeup_fast, wakeup_slow
   * - C1
     - serious
     - With GATE clamped to VSS, IN is at VSS too, so the feedback PMOS's drain
       at OUT (near VDD) forward-biases its well, which is tied to IN, and the
       SLOW rppd draws about 28 uA in each TIA.
     - In power-down GATE and RGATE are pulled to VDD. OUT follows through the
       SLOW rppd, no junction is forward-biased, and the footer alone cuts the
       inverter path.
     - pd_current
   * - C2
     - serious
     - No row runs the whole receiver with the extracted core, so bit errors
       from a drawn core would go unseen.
     - The project row extracted_core_prbs holds prbs.errors, FAST, 20 uA
       p-p, at every corner, and every whole-receiver row runs on the
       extracted galia_core.
     - extracted_core_prbs
   * - C3
     - serious
     - A PRBS7 pattern that starts with seven ones hides a receiver stuck at one
       until 370 ns, so a late wake-up passes.
     - Alternating bits run from PD release to 320 ns, then one PRBS7 period.
       wake_ns is the start of the first correct zero after the last wrong
       bit, and every bit after 300 ns counts as an error when wrong.
     - wakeup_fast, wakeup_slow, tests/bitcheck.test.tcl (stuck-at-one cases)
   * - C4
     - serious
     - Loop benches that feed galia_core from ideal sources hide how VGF and VGS
       move over corners and their source impedance.
     - The loop benches run the whole receiver with the loop opened at the
       inverter input, so galia_bias, galia_vgen and galia_ctrl drive every
       bias and range port.
     - tia_pm, tia_pm_sweep, replica_pm
   * - D1
     - serious
     - The FAST bandwidth had a few fF of headroom at ss_cold. Magic extracts
       no gate overlap or contact-to-gate capacitance in this kit, so
       pre_layout=0 drops about 10 fF of C_F with nothing in its place, no
       extraction gives the feedback PMOS wells on IN and RIN, and no budget
       bounded the coupling from IN and GATE to OUT.
     - The extracted devices keep pre_layout=1 (``layout/tools/overlap.tcl`` in
       ``make extract``). Estimated n-well loads on IN and RIN sit at the
       level above the core, for the schematic and the extracted core alike.
       The budget loads were tried on the schematic before drawing, and the
       inverter was mended for them.
     - tia_loop at ss_cold FAST, tia_bw_fast and tia_bw_slow on the extracted
       core; the wiring and coupling table in the README
   * - D2
     - serious
     - At 60 degrees of phase margin the closed TIA loop has Q of about 0.8,
       which two real poles cannot give, so a model matched at the TIA's
       -3 dB point is 6 % to 13 % low on the bandwidth to PA2.
     - The model's TIA stage is a second-order section with f_n and Q.
     - tests/model_fit.test.tcl (a section of Q = 0.8 simulated in ngspice is
       recovered within 2 %); model_bw at ss_cold, the corner with the least
       phase margin, where Q is 0.85 and bw_error_pct is -2.8 % (extracted
       core, ``signoff sim`` of model_fit)
   * - D3
     - serious
     - A circuit fault moves the fitted model and the whole-receiver AC run
       together, so model_bw cannot catch it.
     - A project row on an absolute figure of the model, PRBS7 errors with
       the noise injected, which the planted circuit fault aims at. Since an
       at table gives every combination of its values, the FAST and SLOW
       points are two rows on the one bench.
     - model_prbs and model_prbs_slow (the model_prbs bench,
       ``model/tools/model_prbs.tcl``), tests/model_prbs.test.tcl for its
       checker, and the fault ``tests/faults/irep_fast_fingers.patch`` aimed at
       model_prbs. On a patched copy model_prbs reads 64 errors at ff_cold
       and 2 at ff_hot while model_bw stays between -2.9 % and 3.6 % at every
       corner (extracted core, model figures, ``signoff sim`` of model_fit and
       model_prbs on a patched clone of commit 583e45b)
   * - D4
     - serious
     - Under a layout fault signoff names only the nets labelled in the top
       cell, so benches that probe inner core nets would give void runs, and a
       spacing error or an open is already one of signoff's own faults.
     - out, rout, ref and pa1_tail are labelled on metal in the top cell as
       labels that are not ports. The planted layout fault passes DRC and LVS
       and aims at a bandwidth row.
     - the layout fault of ``signoff/galia.toml``, which draws the TIA's
       output line beside its GATE track and moves tia_bw_fast at ss_cold
       from 360.1 MHz to 338.0 MHz (extracted, ``signoff sim`` of tia_loop
       at idc = 0, with the FAST rppd of 17.6 um)
   * - D5
     - serious
     - Icarus cannot load the Verilog-A model and the model has no range or
       enable input, so a bench in Icarus would check only a truth table.
     - The control bench runs in ngspice with the logic in Icarus through
       d_cosim around a model with FAST, TURBO and enable inputs.
     - ctrl_bench (ctrl_sim.failures, the d_cosim step of
       flow/tools/ctrl_sim.tcl) and the planted logic fault, which fails it
       on DOUT

Changes to the architecture
---------------------------

Each change that the design made to GALIA architecture was read once more
against the plan, and each reading names what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 32 28

   * - Id
     - Change
     - Reading
     - Covered by
   * - A1
     - galia_tia has no PD port and galia_pa no FAST port, so galia_core has
       16 ports.
     - Nothing inside used them. PD_B drives the TIA's power-down devices and
       FAST_B the post-amplifier's load switches, so no function is lost.
     - powerdown, wakeup_fast, prbs rows; LVS of the drawn core
   * - A2
     - galia_pa brings its tail node out on TAIL; PA1's is pa1_tail in
       galia_core, PA2's pa2_tail in galia_rx.
     - The port adds no device and no load. It gives the level bench one name
       for PA1's tail on the schematic and on the extracted core, where it is
       a top-cell label.
     - LVS of the drawn core; the threshold rows on both cores
   * - A3
     - galia_ctrl is the routed netlist of the stock flow, with an input
       buffer on each input and an sg13g2_buf_8 on each output for the 0.2 pF
       of the SDC.
     - The output buffers leak 0.22 uA at ff_hot, so the receiver's
       power-down current rises from 0.76 uA to about 1.0 uA against 2 uA.
       The decode and its levels are unchanged.
     - the power-down row at ff_hot; ctrl_reset on the routed netlist
   * - A4
     - DOUT_EN is written as FAST or SLOW.
     - It equals not PD for every input, as the plan's decode has it.
     - ctrl_reset, ctrl_bench
   * - A5
     - The FAST rppd is 17.6 um instead of 16.5 um.
     - It brings the FAST transimpedance at tt to 7.03 kOhm, the plan's
       figure, and lowers tia_bw_fast at ss_cold from 369.6 MHz to 360.1 MHz,
       still 10 MHz over its limit. The planted layout fault still fails that
       row.
     - tia_bw_fast, tia_pm, the threshold rows and prbs at ss_cold and
       ff_hot; Design failures, Pending items and their attempts
   * - A6
     - The benches around the model slice its differential output at zero in
       place of the buffer, and FAST and EN switch the model through a tanh
       about 20 mV wide.
     - The buffer only turns PA2's output into CMOS levels, and OpenVAF has no
       events, so a smooth switch is the model's only way to change range.
     - tests/model_fit.test.tcl (the model's EN and range inputs);
       ctrl_bench
   * - A7
     - galia_ctrl passes TR[3:0] to the bias without complement lines.
     - The trim switches are NMOS whose source and drain stay within 60 mV
       of VSS, so a complement would drive nothing, and each unused output
       would add a buffer that leaks in power-down.
     - ctrl_reset and ctrl_bench (TR low in power-down, TR equal to TRIM
       otherwise); pd_current at ff_hot
   * - A8
     - The trim segments are 15 identical rsil units of 31.2 um in series
       groups of 1, 2, 4 and 8, in place of two of the eight 112.5 um
       segments, each group shorted by a 40 um NMOS switch.
     - Identical units keep the binary ratios exact with the resistors'
       heads counted, and seven units equal the two segments they replace,
       so code 8 gives the untrimmed resistance (FAST threshold 9.745 uA
       against 9.758 uA at tt). The switch's 19 Ohm at ss_cold is 4 % of a
       unit.
     - trim_fast and trim_slow at every corner; every locked row at code 8;
       make trim-ends at codes 0 and 15
   * - A9
     - The TURBO set works in parallel with the FAST set, which FT keeps on
       in TURBO, and has no diode NMOS of its own.
     - The FAST set carries part of the TURBO feedback, so the TURBO rppd
       and switch are small and load IN less in FAST (E4), and the FAST
       diode clamps both ranges. A TURBO diode beside it changed the
       recovery after 400 uA by less than 0.02 ns.
     - tia_bw_fast, tia_bw_turbo, turbo_40u, turbo_400u; LVS of the drawn
       core
   * - A10
     - galia_ctrl gives FT, FT_B, SLOW, SLOW_B, TURB, TURB_B, PD_B, DOUT_EN
       and TR[3:0], but no FAST or FAST_B.
     - Every block that FAST would drive is on in TURBO too, so FT serves
       it, and an output that drives nothing would add a buffer that leaks
       in power-down. The flow buffers the outputs alone, because the inputs
       come from standard cells.
     - ctrl_bench, ctrl_reset, ctrl_routed; pd_current at ff_hot
   * - A11
     - The TIA inverter NMOS is 20u/0.4, twice the plan's share.
     - TURBO at ss_cold needs the inverter's current there; the gate sits on
       IN, so FAST gains bandwidth too. The trip point falls by 28 mV at
       ss_cold, which PA1's tail pays.
     - tia_bw_turbo, tia_bw_fast; pa1_tail_headroom on the pending list

Fourth reading
--------------

The plan for the bias trim, the TURBO range and the merged extraction was
read against the specification, the landed schematics, the control logic and
the datasheet's operating points, without simulation. E5 to E7 belong to the
trim and E1 to E4 to the TURBO range, and both are built. The schematic
figures below come from `signoff sim signoff/galia.toml tia_loop --schematic
--corner ss_cold --at idc=0 --at budget=1` at commit e869b7b, with the
wiring budgets of the drawn core as loads, and the extracted ones from the
redrawn core at commit a5220e5.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 32 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - serious
     - With TURBO high and PD low the decode of the time gives DOUT_EN =
       FAST or SLOW = 0, so DOUT stays low, and FAST_B high leaves the SLOW
       load in the post-amplifier.
     - DOUT_EN = not PD, and a line FT (FAST or TURBO) drives the load
       switches and the bias fingers that FAST and TURBO share.
     - turbo_40u at every corner; ctrl_bench, whose eight TURBO checks read
       DOUT at 40 uA p-p and 1 Gb/s around the model; the planted fault
       ``tests/faults/dout_enable_slip.patch``, which decodes DOUT_EN from
       the FAST term and SLOW and fails those eight checks
   * - E2
     - serious
     - In TURBO the post-amplifier's pole, its load against about 77 fF,
       stays near 650 MHz whatever its tail current, and TIA, PA1 and PA2
       give about 0.43 GHz.
     - A TURBO load of 4.9 kOhm with a 5 um PMOS switch in parallel with the
       FAST load, about 1.9 kOhm in all, and a tail of 434 uA (31 uA
       mirrored 14 times).
     - turbo_40u and turbo_400u at every corner (turbo_400u is met since
       the buffer takes a fixed time off every one; GALIA design failures,
       Large ones stretched past half a UI); PA1's tail in TURBO at
       ss_cold, 42 mV at the threshold (levels, extracted)
   * - E3
     - serious
     - At ss_cold the inverter's output resistance cuts the loop gain to
       about 4, so a closed-loop 2.5 kOhm gives about 650 MHz against
       700 MHz.
     - The TURBO set (a 3 um rppd, its switch and a triode PMOS on VGT)
       works in parallel with the FAST set, for 1.39 kOhm at tt and
       1.65 kOhm at ss_cold, and the inverter NMOS is 20 um, which the
       schematic showed to be needed: the first set gave 785 MHz with the
       10 um NMOS. Schematic with the budget loads: 981 MHz at ss_cold, against
       885 MHz asked. Extracted: 865 MHz.
     - tia_bw_turbo at every corner on the extracted core; tia_pm_turbo
   * - E4
     - serious
     - The off TURBO set adds about 15 fF to IN and 0.5 fF to C_F, which
       takes FAST at ss_cold from 360 MHz to about 345 MHz.
     - The TURBO set is small, because the FAST set stays on in TURBO and
       its diode clamps for both, and the FAST sizing counts it. Schematic
       with the budget loads: 450 MHz at ss_cold, against 400 MHz asked.
       Extracted: 377 MHz, against the row's 350 MHz.
     - tia_bw_fast on the extracted redrawn core
   * - E5
     - minor
     - The current goes as 1/R, so binary segments in series give steps from
       2.7 % to 4.6 %, and a four-step search at 10 uA ends up to a whole
       step below the nearest code.
     - The test current is 10.2 uA, 10 uA raised by half a step, so the
       code found is the nearest. The steps were measured over every code
       (2.8 % to 4.8 % in the FAST threshold at tt).
     - trim_fast, trim_fast_mismatch, trim_slow, trim_slow_mismatch at every
       corner (bench trim)
   * - E6
     - minor
     - At ss_cold the searched code raises every bias current by about a
       fifth, and PA1's tail node falls below its 41 mV at code 8.
     - The trim bench prints PA1's tail node at the searched code (36 mV at
       ss_cold, code 12), and FAST PRBS7 runs at the searched code.
     - trim_prbs at every corner; tail_thr_mv of the trim bench;
       pa1_tail_headroom on the pending list
   * - E7
     - minor
     - The flow puts an sg13g2_buf_8 on each control output for the SDC's
       0.2 pF, about 37 nA each at ff_hot in power-down.
     - The SDC gives the TR lines a load of 0.02 pF, so the flow drives them
       with sg13g2_buf_1, and the leakage table counts the trim path.
     - pd_current at ff_hot; make trim-ends (powerdown at codes 0 and 15)
