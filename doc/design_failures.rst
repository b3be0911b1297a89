Design failures
===============

Each note gives what failed in simulation, its cause and the fix that the
design now carries. Figures are schematic simulations unless marked estimate.

Bias
----

Core without cascodes
   IREP moved 4.5 % between 1.08 V and 1.32 V and spread from -22 % to +26 %
   over corners. MN2's drain followed VDD, so drain-induced barrier lowering
   in the 1 um pair shifted its gate-source difference. MC1 and MC2 now hold
   MN2's drain at NB's voltage.

Every output on the core gate line
   Settling took 192 ns at tt with a 60 uA overshoot on IREP, because the
   5 uA core diode drove about 90 um of gate. A separate 20 uA distribution
   line now drives every output but IREP.

Distribution mirror in weak inversion
   IBPA came out 16 % high because the two 5u/2u devices sat at different
   drain voltages. They are now 1u/4u and 4u/4u, in strong inversion.

Minimum-length range switches
   At ss_cold the gate line PB sits near 0.49 V and the switches barely
   conducted, so IBPA took about 150 ns to settle. They are now 2u/1u, which
   has the lower threshold in this kit.

Start-up kick to ground
   Pulling PB to VSS at release overshot and left a slow tail. The kick now
   flows from PB into NB and weakens as NB rises, and ss_cold settles in 54 ns
   instead of 72 ns.

Start-up pull-up current
   A single 0.15u/10u pull-up drew about 0.4 uA once started. A
   diode-connected device in series brings it to 7 nA to 96 nA.

Start-up on a slow supply ramp
   At ss_cold the pull-up alone started the core only 0.5 us before the end of
   a 10 us ramp. A 96 fF capacitor from X to VDD now fires the kick at about
   0.6 V of supply.

Power-down leakage
   The bias leaked 482 nA at ff_hot, mostly through MC2 (0.5 um long, and so
   of low threshold) and through the start-up sense device with the whole
   supply across it. NC is now pulled low in power-down, MC1 and MC2 have
   minimum length and MS4 sits on a PD_B switch, for 71 nA.

Net name that matched a port
   A prototype node named pd merged with the port PD, since ngspice ignores
   case. Internal nets now never share a name with a port.

TIA and replica
---------------

Pole from the diode-gate switch
   The FAST diode NMOS's gate is fed from IN through a weak switch, whose RC
   put a pole-zero pair near the loop crossover. With PA1 as the load the
   margin fell to 44 to 48 degrees at 100 uA and 49 to 50 degrees at 200 uA.
   A 10 fF cap_cmim from the diode gate to IN restored at least 57 degrees,
   at the cost of recovery after 200 uA at ss_cold (0.35 UI to 0.45 UI). With
   the narrower diode of the last entry of this section the margin holds
   without it, so the cap is gone again.

Wide FAST series switch
   A 24 um to 40 um switch cut the ss_cold bandwidth to 337 MHz to 362 MHz,
   because its channel capacitance at the rppd end adds a pole in the
   feedback. The switch became 12 um with a shorter rppd, for 376 MHz, and is
   now 10 um (see the last entry of this section).

Triode PMOS carrying too much of the feedback
   With the PMOS carrying about a third of the feedback conductance the
   transfer expanded, from 6.6 kOhm at 0 uA to 8.2 kOhm at 20 uA (FAST) and
   from 38 kOhm to 50 kOhm (SLOW, ss_cold), because the PMOS saturates once
   its drain-source voltage reaches its overdrive of 0.1 V to 0.16 V. The
   rppd now carries about 90 % and the PMOS only trims.

One clamp diode for both sets
   A 16u/0.5 diode made SLOW compress from 4 uA at ff_hot, where its
   threshold is about 0.2 V. The SLOW diode is now 8u/0.3, of higher
   threshold.

FAST bandwidth under the extraction budget
   With the extraction budget loads on the core (15 fF on OUT, 5 fF on IN and
   on GATE, 1 fF from GATE to OUT, likewise on the replica) the FAST
   bandwidth at ss_cold was 357 MHz against 350 MHz. The 16u/0.13 NMOS left
   the inverter 51 uA there, and the trip point of 0.56 V gave the FAST
   series switch about 50 mV of overdrive, so it added 1.6 kOhm to R_F. The
   NMOS became 10u/0.25, whose lower threshold draws 84 uA at ss_cold and
   puts the trip point 17 mV lower there, and the PMOS 56u/0.2 (was 48u).
   With the budget loads ss_cold gives 393 MHz and the phase margin is at
   least 56.8 degrees (was 53.6); without them, 410 MHz. PA1's tail at
   ss_cold falls by 8 mV to 12 mV. A narrower PA1 pair or a shorter FAST rppd
   reached 385 MHz only with 69 mV of tail or 5.9 kOhm at tt, and a wider
   switch lost bandwidth to its own capacitance. The extracted core needed
   more, as the last entry of this section describes.

Narrow footer
   A 30 um footer dropped 22 mV at ff_hot. It is now 48 um, for 14 mV and
   0.10 uA of leakage in power-down.

Stronger diode-gate switch
   A stronger switch, or the gate tied straight to IN, made recovery worse
   (0.5 UI to 0.55 UI at ss_cold). The lagging gate keeps the clamp
   conducting while IN discharges, so the switch stays weak. On the extracted
   core a wider PMOS half alone helps a little, because it lets DF follow a
   rising IN while the NMOS half, which lets DF fall, stays weak.

FAST bandwidth and 200 uA recovery on the extracted core
   On the extracted core the FAST bandwidth at ss_cold was 322 MHz against
   350 MHz, the SLOW bandwidth was 66 MHz at ss_hot and 68 MHz at ss_cold and
   tt against 70 MHz, and fast_200u gave 56 errors at ss_cold. The bandwidth
   implied about 50 fF of effective feedback capacitance. The inverter's
   gate-drain overlap was 33 fF of it, 27 fF from the 56 um PMOS, and the
   FAST diode's overlap reached IN and OUT through DF and C1. The wiring,
   33 fF on OUT and 18 fF on IN, loads both ends of the loop. The 200 uA
   errors come from pulse-width distortion. At ss_cold the TIA output crossed
   the reference about 0.5 UI later after the light went off than after it
   came on, so an isolated zero was only half a UI wide at DOUT, and the bit
   checker's eye centre, which lies opposite the mean crossing phase, could
   land in the ones.

   The inverter PMOS is now 40u/0.2 and the NMOS 10u/0.4, the length with the
   most current per um at ss_cold. The trip point at ss_cold falls by 20 mV,
   which gives the FAST series switch more overdrive, the inverter still
   draws 87 uA there (was 84 uA), and the overlap in C_F falls to 25 fF. The
   FAST diode is 10u/0.5 (was 16u). Its gate cap C1 is gone, because with the
   smaller gate the margin from 50 uA to 200 uA holds without it, and the
   PMOS half of its gate switch is 1 um (was 0.5 um). PA1's pair is 24u/0.3
   (was 32u), which takes gate load off OUT. The FAST switch is 10 um (was
   12 um) with a 16.5 um rppd (was 17 um), which keeps R_F at ss_cold with
   less switch capacitance. The quarter-size inverter in galia_vgen follows.

   On the extracted core tia_bw_fast is now 368 MHz at ss_cold and 376 MHz at
   ss_hot, and tia_bw_slow is at least 82 MHz, worst at ss_hot. The phase
   margin is at least 58.9 degrees (was 61.3), at least 59.9 degrees from
   50 uA to 200 uA, and the replica's at least 73.0 degrees. The thresholds
   are unchanged at 8.22 uA and 1.64 uA at ss_hot. fast_200u gives no errors
   at ss_cold with a 0.53 UI eye, and an isolated zero is 0.58 UI wide there.

   It cost the transimpedance at tt, 6.70 kOhm (was 6.85 kOhm), and the gain
   of PA1 and PA2, which share the pair, 12.2 at ss_hot (was 15.0). PA1's
   tail at ss_cold sits at 66 mV at 0 uA and 43 mV at the threshold (was
   91 mV and 64 mV), and by its area its offset rises to about 2.1 mV sigma
   (1.8 mV). The SLOW loop at 200 uA at ss_cold now stays below 0 dB, so its
   phase margin reads 180 degrees. A 20 um pair gave 371 MHz but a gain of
   10.9 at ss_hot. Removing C1 brought the 200 uA crossing 0.05 UI earlier,
   while a wider diode, a stronger gate switch or a shorter rppd moved it by
   0.03 UI at most. Removing every wire on IN, GATE and OUT from an
   intermediate step raised its bandwidth from 364 MHz to 412 MHz, so the
   wiring is still the largest single load.

TURBO bandwidth with the FAST inverter
   The first TURBO set, a 4 um rppd with a 10 um switch beside the FAST set,
   gave 676 MHz to 785 MHz at ss_cold with the wiring budgets on the
   schematic core, against the 885 MHz that the TURBO plan asks of the
   schematic before drawing (tia_loop, idc 0). A lower feedback resistance
   barely helped (890 MHz at 1.1 kOhm of transimpedance), because the
   inverter's own pole at ss_cold, where it draws 87 uA, set the limit. The
   inverter NMOS is now 20u/0.4 (was 10u/0.4), which raises its current at
   ss_cold to 135 uA and gives TURBO 909 MHz and FAST 442 MHz there with
   the budget loads (was 423 MHz), because its gate sits on IN and not in
   C_F. A wider PMOS as well (60 um or 80 um) lost FAST bandwidth to its
   gate-drain overlap (412 MHz and 370 MHz), and a shorter one gave no
   current. The price is a trip point 28 mV lower at ss_cold, which takes
   PA1's tail node down with it (PA1 tail headroom, under Pending items).

SLOW bandwidth of the redrawn core at ss_hot
   The redrawn core with the TURBO set gave tia_bw_slow 69.7 MHz at ss_hot
   and 2 uA DC against 70 MHz (76.2 MHz at 0 uA, 70.6 MHz at 4 uA; the CI
   run of commit 25f432e). The SLOW transfer is set by the five rppd strips
   and the inverter's gain; the triode PMOS only trims, and from 2 uA DC its
   drain-source voltage takes it towards saturation, so lowering its gate
   voltage moves little: the generator's VGS sink at 0.65u, 0.7u, 1.2u and
   2u in place of 0.6u, and 2u with the VGS diode at a third of its width,
   gave 69.86 MHz to 72.03 MHz at 2 uA and 70.51 MHz to 70.56 MHz at 4 uA
   (tia_loop at ss_hot, extracted core of commit 25f432e). The strips are
   now 15.6 um (were 16.3 um), about 40 kOhm, drawn in the same array; at
   ss_hot that gives 79.5 MHz, 73.0 MHz and 72.8 MHz at 0, 2 and 4 uA, and
   the worst at ss_cold is 74.7 MHz (`signoff sim signoff/galia.toml
   tia_loop --corner ss_hot --at fast=0 --at turbo=0 --at idc=0,2e-6,4e-6`,
   extracted core of commit 97f58ac). threshold_slow is 1.644 uA at ss_hot
   and 2.335 uA at ff_cold (levels, same commit), and slow_4u at ss_hot has
   no error.

Post-amplifier and buffer
-------------------------

Chain bandwidth of 270 MHz
   The Miller multiple of the pair's gate-drain overlap, about 10 fF times one
   plus the stage gain, loaded PA1 at PA2's input. Cross-coupled 18 fF
   cap_cmim from each input to the opposite output cancel it and double the
   chain bandwidth.

Overcompensation
   A 24 fF cross-coupling capacitor peaked at ss_cold and gave a negative
   differential input conductance. 18 fF leaves at most 2.5 % overshoot.

Gain at ff_hot
   With 0.38 V across the loads PA1 plus PA2 gave only 12.5 at ff_hot. The
   loads now drop about 0.42 V (2.95 kOhm), for at least 15.4.

Power-down leakage of the post-amplifiers and buffer
   Together they leaked 2 uA at ff_hot, because long-channel tails leak more
   in this kit and the buffer's NMOS mirror copied the tail leakage into the
   output clamp. Stacked PA tails, a minimum-length buffer tail and PMOS clamps
   on the buffer's mirror diodes bring it to 277 nA.

Buffer footer on EN
   A footer switched by EN left a floating common-source node, and with EN low
   while data toggled ngspice stopped with a time step too small at 84 ns. The
   footer was removed in favour of a short tail.

Buffer pulse-width distortion
   With a 1:1 NMOS mirror the buffer's output was 42 ps narrow at tt, because
   the falling edge passes one more mirror. M10 is now 1.12 times M9.

Large ones stretched past half a UI
   On the redrawn core fast_200u gave 56 errors at ss_hot and turbo_400u 81
   at ss_cold and tt (the CI run of commit 25f432e). The threshold sits at
   half the smallest swing, a tenth of these, so the TIA output crosses it
   early when the light comes on and late when it goes off, and PA1 adds a
   little: a lone one lasted 1.51 UI at DOUT at ss_hot in FAST (1.56 UI at
   1.32 V) and 1.52 UI at tt in TURBO, against the TIA output's 1.43 UI and
   1.35 UI. With the rising and the falling edges half a UI apart, the mean
   crossing phase, opposite which the bit checker samples as a clock
   recovery would, falls between them. The attempts on the TIA are under
   turbo_400u in Pending items and their attempts.

   The buffer now takes a fixed time off every one. After the NAND of Y and
   EN, a skewed stage pulls its output S up through an rppd into a
   cap_cmim but down at once, a restoring inverter and the output inverter
   follow, so DOUT rises late and falls on time, and a short zero comes out
   longer by the same time. A transmission gate, driven from TURB and a
   local inverter, adds a second cap_cmim in FAST and SLOW, and an NMOS
   holds that capacitor at VSS in TURBO. The delay is about 0.22 ns in
   TURBO and 0.46 ns in FAST at tt, 0.17 ns to 0.31 ns and 0.38 ns to
   0.60 ns over the corners (a transient of the stage alone from ideal
   edges; the deck is not in the project). Three cuts failed first:

   1. A NAND3 of Y, of Y through an inverter, an RC and a second inverter,
      and of EN, with 0.5 um inverters, a 16 um rppd and one 5 um cap_cmim
      for both ranges: about 0.95 ns off at ss_cold at 1.08 V and 0.43 ns
      at ff, and TURBO at 40 uA lost 20 bits at ss_cold.
   2. The same NAND3 with strong inverters and a second capacitor switched
      by one PMOS: no error at eight corner cases (the CI cases above and
      TURBO at 40 uA), but in CI the noise bench's DC sweep at ss_cold and
      the model fit's SLOW TIA bench failed to converge, because the PMOS
      switch cut off whenever its node was low and left the capacitor
      floating at DC. turbo_400u also lost 65 bits at ss_hot: a lone zero
      of 0.24 UI at Y (0.50 UI at the TIA output) was narrower than the
      delay, so the RC path filtered it out and the one after it was not
      shortened. An NMOS switch in place of the PMOS added nothing, as it
      cuts off near VDD where the delay node starts to fall.
   3. A stronger NMOS mirror output (M10 2.0 um and 2.2 um against M9's
      1.6 um, was 1.8 um) to speed Y's falling edge at ss_hot: no error
      there, but the buffer's offset took trim_turbo to 22.02 uA and
      23.34 uA at ff_hot against 22 uA (trim bench). Dropped; M10 stays
      1.8 um.

   With the skewed stage every case below has no error, with these eye
   widths (eye_width_ui): fast_200u 0.731 at ss_hot and 0.681 at 1.32 V
   there (was 0.513 with 56 errors); fast_20u 0.721 at ss_cold and 0.734
   at ff_hot (0.940 at ss_cold); turbo_400u 0.522 at ss_hot, 0.598 at 1.32 V
   there, 0.667 at ss_cold, 0.666 at tt, 0.689 at ff_cold and 0.596 at
   ff_hot (0.488 and 0.518 at ss_cold and tt, with 81 errors); turbo_40u
   0.758 at ss_cold and 0.729 at ff_hot (0.901 and 0.895); slow_4u 0.942 at
   ss_hot. The noise bench and the model fit converge at ss_cold
   (`signoff sim signoff/galia.toml prbs --samples 0` at each case, and the
   noise and model_fit benches at ss_cold, extracted core of commit
   97f58ac with this buffer).

Benches
-------

Operating point at ss, -40 C and 1.32 V
   With reltol at 1e-4 the whole receiver's operating point failed at this
   crossing (gmin and source stepping and the transient fallback all gave
   up, at a node of the bench's kit buffer). The PRBS bench now keeps gear
   integration at the default reltol, which converges there and gives the same
   figures at tt, and the crossing is kept as the row fast_20u_ss_cold_high.

Supply ramp from zero at ss_cold
   The operating point of the bias bench at zero supply did not converge at
   ss_cold and ngspice fell back to a transient operating point. The ramp case
   now starts from every node at 0 V (uic), which is the chip's own state
   before the supply rises.

Power-down bench without a range
   The power-down deck takes RANGE from the parameter fast, which its row does
   not set, so ngspice stopped on an undefined parameter. The deck now sets
   FAST itself.

Receiver netlist without its core
   galia_rx instantiated galia_core without including it, so every bench but
   the level bench stopped on an unknown subcircuit. galia_rx now includes
   galia_core, and the level bench no longer does.

Level bench on the schematic core
   The level bench probed PA1's tail by its extracted name, xpa1_tail, so a
   run of galia.toml on the schematic core gave no value for the threshold
   rows. galia_pa now brings its tail out on a TAIL port, and galia_core
   names PA1's pa1_tail, which is one name in the schematic and in the
   extracted core.

PRBS runs past their pattern
   The PRBS decks included the stimulus of their range inside an .if, and
   each stimulus file set ui_ns, release_ns and stop_ns. ngspice takes a
   .param in every branch of an .if, taken or not, so the last file's times,
   SLOW's, won in every range: a FAST run lasted 1705 ns instead of 689 ns,
   with a maximum step of UI/10 instead of the UI/50 that the deck asked for,
   and its supply power was averaged over a window that ran 1 us past the
   pattern. tools/prbs.tcl now writes the times of every range under names
   of their own into spice/prbs7_times.spice, which picks the range's own
   from fast and turbo outside any .if, and the stimulus files hold only the
   sources. The FAST and TURBO runs now end with their pattern.

Maximum step of the PRBS runs
   With the span right, a maximum step of UI/50 made a FAST run cost about
   130 CPU-s and a TURBO run about 170 CPU-s on the schematic core at tt, so
   the decks now take a twentieth of a UI (steps_per_ui, which a run can
   set). At ss_cold on the schematic core (`signoff sim signoff/galia.toml
   prbs --schematic --corner ss_cold --at vdd=1.08 --at steps_per_ui=20`
   and `=50`, commit 9257773) the two steps gave the same errors in every
   range and current (FAST 20 and 200 uA, SLOW 4 uA, TURBO 40 and 400 uA),
   wake-up within 2 ns, power within 0.3 %, eye height within 1.4 % and eye
   width within 0.02 UI.

Static bench inputs through kit buffers
   A profile of one FAST run at ss_cold (schematic) gave half of its CPU time
   to the routed control block and the bench's kit buffers, which hold
   nearly as many MOS as the analog blocks although nothing in them moves
   after PD release. The flow had also put a buffer on every port. The
   control block now buffers its outputs only (25 cells, was 32), and the
   benches feed RANGE, TURBO and TRIM through 2 kOhm, about a small buffer's
   output resistance, keeping a kit buffer on PD, which moves. The same run
   took 60 CPU-s in place of 77 CPU-s side by side on one machine.

Solver of the PRBS runs
   With the span, the step and the inputs mended, one extracted PRBS run at
   ss_cold still cost 45 CPU-s in SLOW, 87 CPU-s in FAST and 113 CPU-s in
   TURBO. The PRBS decks now ask ngspice for its KLU solver, which took
   32, 65 and 77 CPU-s for the same decks side by side, and gave the same
   errors, wake-up, eye width and height, latency and recovery to every
   printed digit and the same power to five digits (extracted core, commit
   a5220e5). KLU is kept out of the noise bench, whose .noise it breaks.

Operating point at the threshold in the model fit
   With the buffer's skewed stage the model fit's TIA bench, which solves
   the operating point at the threshold current, where the buffer stands at
   its trip point, failed to converge at ss_cold on the receiver with the
   planted fault irep_fast_fingers (CI run of commit da8a260): the default
   solver's gmin and source stepping and the transient operating point all
   gave up, and the same netlist with its lines in another order converged.
   More iterations, more gmin or source steps, a longer transient operating
   point or a smaller gmin did not help; KLU converged, with the same
   figures on the unfaulted receiver at every corner (model_fit, FAST). The
   transistor decks of the model fit now use KLU, except the .noise deck of
   the model PRBS bench, which KLU breaks. With the fault the fit at ss_cold
   then refuses the DC transfer (see irep_fast_fingers on the pending list).

Operating point on the schematic core at ss_cold
   After CI passed on commit 62a5529, `make signoff-schematic` at the same
   commit lost turbo_40u, turbo_400u, wakeup_turbo and trim_prbs at ss_cold:
   the operating point with PD asserted did not converge on the schematic
   core (gmin and source stepping and the transient operating point all
   failed, with singular-matrix warnings on the TIA's SLOW rppd chain). On
   the TURBO deck at 40 uA, alone as an operating point: the buffer before
   the skewed stage converges; leaving out the transmission gate, the
   capacitors or the rppd's model does not help; the skewed stage hanging
   beside an output inverter driven from DOUT_B converges; and an output
   NOR of DOUT_B and SB in place of the output inverter, which keeps one
   stage from DOUT_B to DOUT as before, converges. The NOR form is not yet
   validated on PRBS or in CI, so the item is on the pending list
   (schematic_core_op); the extracted core converges at every corner.

CI past 30 minutes
   With the TURBO rows CI took 1868 s of wall time on the 8-core machine
   (commit 5603bc0 on a clean clone), against 1800 s. The 111 PRBS runs
   took about 7700 s of the run folders' time, and the datasheet step ran
   its 15 operating points one after another for about 210 s. Most time
   steps of a PRBS run fall on edges, and the alternating bits before the
   pattern, every one an edge, ran to 400 ns after release. They now end at
   320 ns, 20 ns past the wake-up window, so a receiver still stuck at
   either level there shows as errors before the pattern's opening ones:
   TURBO at 40 uA at ss_cold took 75.6 s of CPU time against 88.9 s, the
   two decks run side by side, with the same errors, wake-up, eye and
   recovery figures at eight corner cases (extracted core). The operating
   points run as many at once as the machine has cores (OPERATING_JOBS),
   11 s in place of about 210 s. A maximum step of a tenth of a UI in place
   of a twentieth saved nothing, because the error control sets the step
   at the edges, and moved the eye widths by up to 0.06 UI, so it was not
   taken.

Model
-----

Post-amplifier pole fitted in magnitude and phase
   The first fit put one pole on each post-amplifier in magnitude and phase
   up to 1.5 times each stage's own -3 dB frequency. PA1's phase carries
   higher poles as well, so its pole came out at 584 MHz at tt where its
   magnitude alone gives 714 MHz, and the model's FAST bandwidth was 5.2 %
   below the receiver's (model_fit at tt, extracted core). The poles are now
   fitted to magnitude only, up to the TIA's -3 dB frequency, and the error
   is -0.04 %.

Reference run at the threshold in the wrong unit
   The whole-receiver AC run took the threshold in amperes, while its
   photodiode source reads microamperes, so it ran at 10 pA. PA1 then sat
   65 mV off balance, PA2 limited, the receiver's gain came out 5.6 times
   below the model's and bw_error_pct read -13.4 %. The run now converts the
   threshold to microamperes.

TIA limiter refused at ff_hot
   The fit refuses a tanh limiter whose rms error exceeds a share of the
   largest output. At ff_hot the SLOW TIA's DC transfer missed 10 % by
   reaching 11.7 %, because its diode compresses logarithmically above about
   10 uA. The TIA's limiter is now held to 20 % and the post-amplifiers'
   stay at 10 %.

Gmin stepping read as a failure
   At ff_hot the operating point of the TIA bench converged by source
   stepping after dynamic and true gmin stepping had failed, and the fit
   stopped on the word "failed" in ngspice's warning. A run now fails on an
   error, an aborted simulation, a too small time step or a failed measure.

Timestep too small in the model's transient
   The first PRBS15 run of the model with the noise source disconnected
   stopped 13 ns into the pattern's opening ones, on a timestep too small at
   one of the model's implicit equations, once every node had settled. The
   noise file source sets a breakpoint at each sample, and the short steps
   after each breakpoint drove OpenVAF's implicit equations, which hold a
   ddt divided by a range-dependent pole, into a diverging Newton iteration.
   Each section of the model is now scaled by a fixed frequency, so every
   ddt has a constant coefficient and no implicit equation is made. The AC
   response is unchanged (model_bw at tt -0.214 % before and after), and a
   test case with a breakpoint every 0.2 ns covers it.

Range from signoff sim's --at read as 1.0
   With ``--at fast=1`` signoff hands a command bench SIGNOFF_FAST=1.0, and
   the model PRBS bench stopped on a range that was neither 1 nor 0. It now
   takes any number equal to 1 or 0. The rows' own at tables give 1 and 0.

Trim code left at 8 by the model PRBS bench
   Once the receiver had a trim, the model fit took the row's code from
   SIGNOFF_TRIM, but the model PRBS bench, which fits through the same
   decks, always drove code 8, so a run with another code would have fitted
   the wrong receiver without a word. Both commands now take -trim (from
   SIGNOFF_TRIM, 8 by default) through one procedure that refuses anything
   but a whole code from 0 to 15, and model_prbs at tt with --at trim=15
   fits a threshold of 13.113 uA, as the levels bench gives at that code.

Pole fit over a flat band
   At ss_cold on the schematic core, PA1 stayed flat up to the SLOW TIA's
   -3 dB frequency, the top of its pole fit, so the fitted pole ran off to
   infinity and the model deck stopped on an undefined parameter. The pole fit
   now widens its band to the stage's own -1 dB point where the stage is
   flatter than that over the band, and refuses a pole a hundred times beyond
   the band. The FAST fit is unchanged (model_bw -3.1 % at ss_cold, extracted;
   -4.4 % on the schematic core).

Faults that voided a run
   In the first CI run with every fault, two faults crashed instead of
   failing their rows. Under the IREP-on-input fault the TIA output never
   crossed the reference again, and the bit checker's new recovery figure
   stopped the run; an output that never crosses now counts to the end of the
   record, so rx_typical fails with 88 errors. With 18 FAST fingers in the
   IREP mirror, PA1's DC transfer at ss_cold fitted a tanh only to 10.5 %,
   beyond the fit's 10 % bound, and model_prbs gave no value there; the slip
   is now 16 fingers, which every corner fits and which fails model_prbs with
   64 errors at ff_cold and 2 at ff_hot.

Fault patch on a changed line
   The first CI run with the trim ended in SIGNOFF FAIL on the faults check,
   with every row met: the IREP-on-input patch no longer applied, because
   the bias instance that it edits in spice/galia_rx.spice had gained the
   TR lines. The patch is remade as the same slip on the new line, and with
   it rx_typical reads 88 errors at tt (`signoff sim signoff/galia.toml prbs
   --corner tt`, FAST, 20 uA, on the patched tree at commit 6bbff3c).

Layout
------

Generator via landings on narrow fingers
   The kit's MOS generator put the via1 landings of sub-1 um strips within
   0.21 um of the gate pad's landing, and PMOS switches of 0.5 um failed
   M2.b on their own. Narrow fingers are now drawn without strip vias, and
   each strip leaves through a metal1 stub beyond the device.

Metal2 across long-channel gate pads
   Joining the gate pads of a 0.5 um device on metal2 came 0.105 um from its
   strips. Long-channel pads are joined on metal1 only and each gets a short
   metal2 stub away from the device.

Resistors without EXTBlock
   Magic writes rppd without the EXTBlock layer, so the kit's rules saw no
   resistor and LVS failed. Each rppd cell carries its EXTBlock as a mask
   hint, which Magic writes into the GDS.

OUT wiring of the first drawing
   The first drawing ran each inverter's OUT along metal3 tracks over all
   columns, next to the replica's OUT, the foot nodes and VDD strips. OUT
   carried 63 fF and 17 fF to the replica output, and the FAST bandwidth at
   ss_cold was 318 MHz (extracted, pre_layout=0). Each column now joins its
   drains with a metal4 riser, the risers meet on a metal5 line, the drains
   of the inverter and the diode NMOS carry metal1 only, and the buses give
   OUT 1.3 um of clearance. OUT fell to 37 fF and the bandwidth rose to
   339 MHz on the same devices.

Gate overlap of the extracted core
   signoff's extraction sets pre_layout=0, which removes the model's gate
   overlap and contact-to-gate capacitance that Magic does not extract here.
   With pre_layout=1 kept, as D1 asks, the FAST bandwidth at ss_cold fell from
   339 MHz to 292 MHz and SLOW to 68 MHz, which the circuit was then mended
   for (the entry above on the extracted core).

Planted layout fault too small
   The first planted slip drew OUT beside IN over the feedback diode row for
   about 11 um. It added 2.1 fF of IN-to-OUT coupling and moved the FAST
   bandwidth at ss_cold only from 367.7 MHz to 360.8 MHz, so tia_bw_fast did
   not catch it. Each femtofarad of that coupling costs about 3.3 MHz there,
   so a caught slip needs about 6 fF, which only a run of some 25 um at
   minimum space gives. The fault now draws the TIA's output line on metal3
   beside the GATE track along the inverter rows (9.9 fF in all, 345.9 MHz
   extracted, and 338.0 MHz once the FAST rppd became 17.6 um).

The entries below were met while the core was redrawn for the TURBO
schematic. Their figures come from `make layout extract`, then
layout/tools/wiring.tcl and `signoff sim signoff/galia.toml tia_loop
--corner ss_cold --at fast=1 --at idc=0 --samples 0` on the drawing before
and after each change, which was not committed in between (extracted).

Drain lines along the fingers
   The short drain contacts of the inverter left their centres on metal2
   and ran half a finger along the strip, between the two gates and beside
   the source straps, to a stub outside the device. The inverter block alone
   gave OUT 5.3 fF and the replica output 8.0 fF, 2.7 fF and 3.3 fF of it to
   VDD. The drains are now lifted to metal3 where their contacts sit, and
   the stub runs across the device centre to the riser. The block then gave
   3.8 fF and 6.1 fF. A metal3 VDD track along the tap bar, beside every
   PMOS stub, was dropped at the same time.

Full strip contacts in PA1's pair
   PA1's pair kept full-length metal1 strips, which coupled each drain to
   the tail, 4.5 fF from OUTP and 4.7 fF from OUTN, so both missed their
   10 fF. The pair's units now have contacts over a fifth of the finger, as
   the inverter has, and OUTP and OUTN fell from 10.5 fF and 10.6 fF to
   6.7 fF and 6.9 fF. The end dummies keep full strips, because their
   strips are joined through the generator's own vias.

Switch ends on neighbouring levels
   The links from the array's lower heads to the FAST and TURBO switches ran
   on metal5 levels 0.45 um apart, the TIA's XF beside its XT. In FAST the
   TURBO switch is off, so XT sits at IN through its rppd, while XF sits at
   OUT, and 0.95 fF between them plus 0.47 fF from OUT to XT acted as
   feedback capacitance. The TIA's FAST and TURBO strips now stand over
   their own switches and drop straight onto them, the replica's links take
   levels 0.7 um apart, and each TURBO switch keeps 1.2 um from its FAST
   one. The coupling from IN, GATE, XT and DF to OUT and XF fell from
   3.77 fF to 2.95 fF and the FAST bandwidth at ss_cold rose from 373.9 MHz
   to 377.3 MHz.

Routes over a strip's body
   Magic gives metal over an rppd the strip's body as a floating node of its
   own, so a wire over a strip costs nothing in the wiring figures. GATE
   first rose to its port over the end dummy strip, whose body is VSS. It
   now rises over the TIA's first SLOW strip, whose body sits near IN, which
   the figures show as 0.4 fF more on IN and GATE. OUT and the replica
   output rise over the last strips of their own SLOW chains.

VSS only through the substrate
   signoff's LVS found devices of the inverter rows and of PA1 whose VSS
   reached the port only through the substrate, because their tap bars were
   tied to no VSS metal. PA1's tap column now meets the rows' tap column in
   metal1, and the rows' tap bar runs on metal3 to the VSS column.

Clamped loop beyond the sweep
   With the SLOW rppd and the SLOW diode split as drawn, core_tia_pm had no
   value at ss_hot, SLOW, 200 uA: the loop gain stays under 1 there
   (t0_db -5.7) and the closed-loop response did not fall 3 dB by 100 GHz,
   where the bench's sweep ended (43 GHz before the split). The bench now
   sweeps to 1 THz, and the point gives 331 GHz and pm_deg 180 on the
   schematic and 246 GHz extracted (`signoff sim signoff/galia_core.toml
   tia_loop --corner ss_hot --at fast=0 --at idc=0.0002 --samples 0`, with
   --schematic for the first, commit 9f086e7).

Planted layout fault for the redrawn core
   The old patch no longer applied. A first slip raised GATE on metal4
   beside OUT over the TIA's last SLOW strip from the array's foot only. It
   added 3.9 fF of coupling and took the FAST bandwidth at ss_cold to
   359.9 MHz, which the row does not catch. The planted slip now takes GATE
   across just above the inverter rows and up on metal4 one minimum space
   beside OUT for about 28 um. The coupling from IN and GATE to OUT rises
   from 2.20 fF to 8.98 fF and the FAST bandwidth at ss_cold falls from
   377.3 MHz to 345.9 MHz (`make layout extract` and the tia_loop run above
   on a copy of commit 9f086e7 with the patch applied), so tia_bw_fast
   fails. DRC and LVS pass on it (`signoff run signoff/galia_core.toml
   --only lvs,drc`).


Trim
----

Figures lost between analyses
   The first trim bench measured the FAST threshold, then ran the SLOW sweep
   and printed both at the end. The FAST figures came out empty, because
   each analysis starts a new plot and the vectors made with let in the
   previous one are no longer in reach. The trim PRBS deck lost its
   measurement window the same way, having set it before the transient.
   The benches now keep a figure in a shell variable before the next
   analysis, and set vectors after the analysis that they measure.

Trimmed threshold measured before the post-amplifier
   The trim bench first measured the trimmed threshold where the TIA output
   crosses the reference, as the levels bench does, while the search decides
   on DOUT. Over 20 mismatch samples at tt the figure spread from 9.22 uA to
   10.38 uA, about the size of PA1's offset, although a search run on each
   sample's own mismatch should land within half a step of 10 uA. The bench
   now measures the input current at which DOUT changes state, which is the
   threshold that the data sees, and the same samples give 9.85 uA to
   10.19 uA. The TIA crossing is still printed (fast_out_ua, slow_out_ua).

A trim fault that the search would hide
   The first candidate for the planted trim fault, the most significant
   group drawn with four units in place of eight, was worked through by hand
   and not simulated. With the group shorted, codes 8 to 15 are as
   designed, and the codes below 8 all shift by the same four units. The
   binary search looks for a resistance, not a code, so it would land on a
   code below 8 with the same resistance as the right one, and no threshold
   would move. The fault planted instead reverses TRIM's bit order in the decode,
   which makes the code no longer monotonic in the current. The search then
   settles on code 14 at the slow corners and the FAST threshold falls to
   7.89 uA, so trim_fast fails (`signoff sim signoff/galia.toml trim` at
   every corner on a patched copy of commit 0579878).

Mismatch samples in make sim
   make sim moved onto `signoff sim`, which ran the 20 mismatch samples of
   fast_20u_mismatch as well, since that row shares the bench and its point.
   The targets now pass --samples 0, as make trim-ends does.

FAST bandwidth at the searched code
   VGF follows the bias current, so the feedback resistance and the FAST
   bandwidth move with the code. At ss_cold, FAST and idc 0, tia_loop gives
   370.4 MHz at code 0 and 350.3 MHz at code 15, against 360.1 MHz at
   code 8 (make trim-ends). The locked row holds at code 8. The searched
   code at ss_cold is 12, where tia_loop gives 354.7 MHz at idc 0, so a
   trimmed slow part keeps less margin than the row shows. trim_prbs at ss_cold has no error there, with a 0.919 UI eye
   (`signoff sim signoff/galia.toml trim_prbs --corner ss_cold`, FAST,
   20 uA, commit ffaf53c).

Pending items and their attempts
--------------------------------

A figure that falls short of the plan's aim stays on the pending list with
its best value. Each entry lists the attempts recorded for it, in order. The
runs are on the extracted core (pre_layout=1) and use one bench at one
corner, as `signoff sim signoff/galia.toml BENCH --corner CORNER --samples 0
--at ...`. Where a device was resized in the extracted netlist alone, with the
drawn wiring kept, the figure is marked as an estimate of the redrawn core.

FAST transimpedance at tt (ztia_fast_typical)
   The FAST rppd sets most of R_F, and its length trades the transimpedance
   at tt against tia_bw_fast at ss_cold. Before this attempt the rppd was
   16.5 um, for 6.70 kOhm at tt and 369.6 MHz at ss_cold (tia_loop, idc 0).

   1. Lengths of 17.5 um, 17.6 um, 17.7 um and 18 um in both TIAs, as an
      estimate, gave 7.00, 7.03, 7.06 and 7.15 kOhm at tt and 360.9 MHz,
      360.1 MHz and 359.2 MHz at ss_cold for the first three. The 17.6 um
      strip is now drawn in the resistor array, DRC and LVS are clean, and
      the extracted core gives 7.03 kOhm at tt and at least 360.1 MHz at
      ss_cold from 0 to 20 uA (lowest at idc 0). The item is met and has left the
      pending list.

   With 17.6 um the other rows that the rppd reaches give, at their tightest
   corners: tia_bw_fast 367.9 MHz at ss_hot; phase margin at least
   58.25 degrees at ss_cold (FAST, 2 uA) and 63.5 degrees at ff_hot (FAST,
   100 uA); tia_bw_slow 83.8 MHz at ss_cold and 82.4 MHz at ss_hot (2 uA);
   replica_loop 71.9 degrees at ss_cold and 85.5 degrees at ff_hot (FAST);
   thresholds 8.224 uA to 11.71 uA (FAST) and 1.641 uA to 2.336 uA (SLOW)
   over the five corners; prbs at ss_cold, FAST, 20 uA with no error and a
   0.903 UI eye, and at ff_hot, FAST, 200 uA with no error and a
   0.616 UI eye.

200 uA recovery (tia_recovery)
   At 200 uA IN sits 136 mV above its level at 0 uA and OUT at 104 mV, at
   ss_cold. When the light goes off, IN has to discharge its 217 fF, the
   wells and the wiring through the feedback before the inverter turns
   around, so the TIA output reaches the reference 0.59 UI after the bit
   boundary (recovery_ui of the bit checker, prbs, ss_cold, FAST, 200 uA)
   while a one begins 0.17 UI after it. Note that at 20 uA the same measure
   gives 0.48 UI after a one and 0.42 UI after a zero, which is the loop's
   own delay at ss_cold, so 0.35 UI cannot be reached by the recovery alone.

   1. A stronger diode-gate switch, or the gate tied to IN, gave 0.5 UI to
      0.55 UI at ss_cold on the schematic (entry Stronger diode-gate
      switch). Dropped.
   2. The narrower FAST diode (10u/0.5) without its gate cap and a 1 um PMOS
      half of its gate switch took fast_200u from 56 errors to none, with
      the crossing at 0.58 UI (entry FAST bandwidth and 200 uA recovery on
      the extracted core). Adopted.
   3. A wider diode, a stronger gate switch or a shorter rppd moved the
      crossing by 0.03 UI at most (same entry). Dropped.
   4. The diode's length, which lowers its threshold by the reverse
      short-channel effect and so the excursion, as an estimate on both
      TIAs: 0.3 um gave 0.639 UI (eye 0.479 UI), 0.8 um 0.572 UI (eye
      0.550 UI) and 1.5 um 0.699 UI (eye 0.403 UI), against 0.586 UI (eye
      0.534 UI) at 0.5 um. Above about 0.8 um the gate capacitance that
      reaches C_F through DF costs more than the lower threshold gains. The
      0.014 UI of 0.8 um needs row A of the feedback set redrawn, because
      the four longer fingers reach the SLOW diode, so it was not adopted.

   With the 17.6 um FAST rppd the crossing is 0.590 UI and DOUT's eye
   0.542 UI wide, with no error.

PA1 tail headroom (pa1_tail_headroom)
   At ss_cold, FAST, the TIA output sits at 447 mV at the threshold and the
   reference at 460 mV, and the pair's gate-source voltage at its current is
   about 0.40 V, so the tail node is at 41 mV and the stacked tail mirror
   runs in triode (levels). A tail of 0.1 V needs about 60 mV less
   gate-source voltage at the same input levels.

   1. The pair's length, 0.5 um and 1 um instead of 0.3 um, as an estimate:
      48.3 mV and 47.9 mV at the threshold, against 43.0 mV. The reverse
      short-channel effect gives only about 5 mV here, while the pair's gate
      area on OUT grows 1.7 and 3.3 times. Dropped.
   2. IBPA1 from galia_bias, outside the drawn core (MA1 10u instead of 15u
      for 15 uA, and 5u for 10 uA): 48.3 mV and 56.6 mV at the threshold.
      At ss_hot PA1's gain, the slope of its differential output against
      the reference minus the TIA output at the threshold in the level
      bench, falls from 3.32 to 3.00 at 15 uA, and that of PA1 and PA2 from
      11.8 to 10.5. The post-amplifier gain at ss_hot is already at the
      plan's 12, so this was dropped.

   3. A wider pair at the same length, which lowers the gate-source voltage
      at the same current, as an estimate: the decks that `signoff sim` wrote
      for levels and tia_loop at ss_cold (FAST, idc 0, commit ffaf53c) rerun
      with the pair's width and junction areas scaled in the extracted
      netlist. 36 um a side (1.5 times) gave 55.5 mV at the threshold and
      48 um (twice) 66.6 mV, against 41.4 mV, but tia_bw_fast at ss_cold fell
      from 360.1 MHz to 339.1 MHz and 321.7 MHz, below its 350 MHz. Dropped.
      Only the redrawn core, whose OUT wiring the budgets hold to 15 fF in
      place of 33 fF, leaves room for the wider pair's gate.

   4. A 36 um pair (1.5 times), now that the redrawn core carries less
      wiring on OUT, on the schematic core with the budget loads: 35 mV at
      the threshold at ss_cold against 28 mV, but FAST fell from 442 MHz to
      420 MHz and TURBO from 909 MHz to 857 MHz at ss_cold, below the
      885 MHz that TURBO asks of the schematic. Dropped. The 20 um inverter
      NMOS that TURBO needs had put the trip point 28 mV lower at ss_cold
      (TIA and replica, entry TURBO bandwidth with the FAST inverter), so on
      the extracted core the tail now sits at 50 mV at 0 uA, 28 mV at the
      FAST threshold and 20 mV at 200 uA, and at 42 mV at the TURBO
      threshold (levels, ss_cold, commit a5220e5). The PRBS rows have no
      error there.

   With the 17.6 um FAST rppd the TIA output sits 4 mV lower, and the tail
   is 65 mV at 0 uA, 41 mV at the threshold and 29 mV at 200 uA. With the
   code that the trim search finds at ss_cold (12), every bias current is
   about a fifth higher and the tail at the threshold falls to 36.3 mV
   (trim bench, ss_cold); trim_prbs has no error there.

TURBO at 400 uA at ss_hot (turbo_400u)
   At 400 uA the TIA output falls to about 100 mV, the inverter leaves
   saturation and IN rises about 220 mV before the FAST diode carries the
   current (IN 715 mV, OUT 100 mV at ss_hot). When the light goes off, IN
   has to come back before OUT can rise, so a one ends about 0.5 UI late at
   the TIA output, while the zero that follows sits only about 60 mV below
   the reference and PA1, which crosses late on so small an overdrive,
   stretches it further. DOUT's ones then last about 1.6 UI of 2 in the
   alternating preamble at ss_hot, the eye is less than half a UI wide and
   the bit checker, which samples opposite the mean crossing phase as a
   clock recovery would, counts the lost zeros (81 errors). The attempts,
   each on the schematic core at ss_hot with the alternating preamble
   (DOUT high time per 2 UI, 1.0 ns without distortion) unless named:

   1. A lower TURBO feedback resistance: the rppd at 3 um and 2.5 um in
      place of 4 um gave 0 errors at ss_cold (recovery_ui 0.574 and 0.532
      against 0.645) but 81 at ss_hot, with DOUT high 1.58 ns at 2.5 um
      against 1.62 ns. Adopted at 3 um for ss_cold; the transimpedance at tt
      is 1.39 kOhm.
   2. A stronger clamp: the FAST diode 20 um wide or 0.3 um long, a TURBO
      diode beside it (10u/0.5 or 10u/0.3 with its own gate switch), or the
      FAST diode's gate tied to IN: DOUT high 1.59 ns to 1.62 ns. The clamp
      conducts only once the inverter has left saturation, whatever its size.
      Dropped.
   3. A clamp from IN to OUT with its gate at a fixed 0.85 V to 0.95 V (an
      ideal source, as an estimate of a bias that the generator would make),
      10 um or 20 um by 0.3 um: the TIA output's ones shortened from 1.48 ns
      to 1.33 ns, but DOUT stayed at 1.50 ns to 1.59 ns, with a lower TURBO
      load (1.4 kOhm) or a TURBO tail of 560 uA beside it (the tail made it
      worse, 1.68 ns, by taking PA1's tail node down). Dropped.
   4. A larger inverter (60u/0.2 PMOS and 30u/0.4 NMOS): 1.65 ns. Dropped.

   On the schematic the row is then met at every corner but ss_hot. On the
   extracted core it also fails at ss_cold (81 errors, recovery_ui 0.653,
   `signoff sim signoff/galia.toml prbs --corner ss_cold,ss_hot --at
   vdd=1.08 --at fast=1 --at turbo=1 --at ipp=400e-6`, commit a5220e5),
   and it is met at tt, ff_cold and ff_hot. turbo_40u has no
   error at any corner, and the stretch is a large-signal effect of a
   DC-coupled threshold 20 times below the input, which a clamp on the TIA
   alone does not remove.
   5. A fixed time off every one in the buffer, longer in FAST than in
      TURBO (Large ones stretched past half a UI, under Post-amplifier and
      buffer): 0 errors at every corner and at 1.32 V at ss_hot, with an
      eye of 0.522 UI at ss_hot and 0.596 UI to 0.689 UI elsewhere,
      extracted core. Adopted; the row is met.

Wiring budgets (wiring_budgets)
   The redrawn core (commit 9f086e7, `make layout extract`, then
   layout/tools/wiring.tcl) meets the budgets of REF, OUTP and OUTN and
   misses the rest:

   ===================================================  =========  ======
   Net or pair                                          Extracted  Budget
   ===================================================  =========  ======
   OUT, the TIA output                                  17.28 fF   15 fF
   IN and GATE together                                 19.90 fF   10 fF
   replica output                                       18.14 fF   15 fF
   REF                                                  10.33 fF   15 fF
   OUTP                                                 6.73 fF    10 fF
   OUTN                                                 6.89 fF    10 fF
   coupling from IN and GATE to OUT                     2.20 fF    1 fF
   coupling from RIN and RGATE to the replica output    2.24 fF    1 fF
   ===================================================  =========  ======

   By block (a hierarchical extraction of the same layout, the top cell's
   substrate share added), IN and GATE take 7.4 fF in the feedback cell,
   7.0 fF in the inverter rows, 2.0 fF at the array's IN heads and about
   2.5 fF in the top cell's routes. Much of it belongs to the devices
   themselves. This kit's Magic rules charge the gate area and the gate
   edges over active to the substrate, which gives the TIA's own inverter
   gates about 3.5 fF, and the strips of the feedback devices couple about
   0.3 fF from IN to OUT before any wire is drawn. In the feedback cell IN
   also couples 1.0 fF to DF and 0.65 fF to DS, the diode gates, and 0.78 fF
   to VDD along the gate switches' channel. OUT takes 4.6 fF in PA1's pair
   (its gates and their tail), 3.8 fF in the inverter rows, 3.0 fF in the
   feedback cell, 1.9 fF in the switch row and about 4 fF in the top cell's
   routes. The replica output takes 6.1 fF in the inverter rows, half of it
   in the two outer risers and the metal5 line that joins them, and about
   8 fF in the top cell, most of it on the way round the TIA's feedback cell
   to the replica's above it. Of the couplings, 1.2 fF from IN to OUT (RIN
   to the replica output) lies in the feedback cell, and 0.9 fF from GATE to
   OUT in the inverter rows.

   1. The inverter OUT rewiring on metal4 risers and a metal5 line took OUT
      from 63 fF to 37 fF (entry OUT wiring of the first drawing). Adopted.
   2. The circuit was mended for the bandwidth with that wiring (entry FAST
      bandwidth and 200 uA recovery on the extracted core). Adopted, OUT
      33.2 fF.
   3. The bus order of the first drawing: OUT fell by 0.15 fF, but the
      replica output rose from 29.0 fF to 33.4 fF and its coupling from RIN
      and RGATE from 5.2 fF to 10.6 fF. Dropped.
   4. A first redraw with the switch row under the inverter rows (not
      committed, like 5 to 8): OUT 19.5 fF, IN and GATE 19.5 fF, the replica
      output 18.6 fF, the couplings 2.2 fF and 2.1 fF, and 363.4 MHz FAST
      at ss_cold. Dropped.
   5. The switch row, the resistor array and both feedback cells stacked
      over the inverter rows, the feedback cells at the array's IN end, OUT
      and the replica output up over the last strips of their own SLOW
      chains: OUT 19.6 fF, IN and GATE 19.4 fF, the replica output 19.7 fF,
      the couplings 2.2 fF and 2.3 fF, and 372.8 MHz. Adopted.
   6. Drains lifted to metal3 at their contacts and the VDD track dropped
      (entry Drain lines along the fingers), PA1's pair with short contacts
      (entry Full strip contacts in PA1's pair) and the switch ends
      reordered (entry Switch ends on neighbouring levels). OUT 17.3 fF, the
      replica output 18.1 fF, OUTP and OUTN met, 377.3 MHz (commit
      9f086e7). Adopted.
   7. The array's top tracks 0.8 um further apart, to cut IN's 1.1 fF to
      RIN: no change, since that coupling lies between the interleaved
      heads. Dropped.
   8. The short contacts on the 1 um TURBO PMOS of the feedback cell, for
      0.09 fF less from IN to OUT, failed the minimum metal1 area. Dropped.

   Meeting the budgets needs the feedback cell redrawn with the gate
   switches beside the devices that they serve, and the resistor strips
   folded so that IN, OUT and the switch ends all leave at one end of the
   array, beside the inverter rows. Both feedback cells can then sit at the
   inverter rows, next to each other. Even then the gate charge of Magic's
   rules and the devices' own couplings take about 5 fF of the 10 fF on IN
   and GATE and about 0.4 fF of the 1 fF of coupling.

   The extracted core keeps every finger as a copy of its own, merged into
   instances with m, which the kit's model treats otherwise
   than the schematic's ng. With every wire of the TIA removed from the
   extracted netlist, as an estimate, the FAST bandwidth at ss_cold is about
   401 MHz, against 458 MHz on the schematic without the budget loads.

Datasheet
---------

Feedback resistance lost between operating points
   The first operating-point bench of the hand noise model printed no R_F,
   because ngspice keeps each op in a new plot, and the drop across the
   feedback set at the lower current was no longer visible after the second
   op. The bench now carries the figures from one op to the next in string
   variables.

Rows judged outside their own range
   `signoff sim` with --at fast=1 also judges the SLOW rows at fast=1, so
   values.csv then holds threshold_slow at 9.76 uA, labelled as that row, and
   the command exits 1. The datasheet generator refuses a row printed at a
   range outside its own at-table, and the plot script judges its runs by
   the files that they leave rather than by signoff's exit status.

Netlist named by an absolute path
   The datasheet named the extracted core's netlist in the hand model's
   inputs by the absolute path of the CI clone that made it. The generator
   now names every file by its path inside the checkout of the project that
   holds it, and it fails rather than write a document that holds an
   absolute path.

Plots from a tree not yet committed
   The plots were drawn from a tree whose changes were not committed, which their
   captions said, so no commit held the files that made them. The plot
   script now refuses such a tree unless it is given -allow-dirty 1, and its
   captions name the commit of the tree.

Columns of two commits
   The schematic column of the results came from a run at another commit
   than the extracted one, so the two columns differed by more than the
   core. signoff keeps no record of a run's commit, so the project writes
   one beside each run (`tools/provenance.tcl record`, which
   `make signoff-schematic` calls), and the README and datasheet
   generators refuse runs of different commits unless told to allow them.

Threshold samples against the seed
   The threshold plot seemed to rise with the mismatch sample number, as if
   signoff's draws followed the seed. They do not. `signoff sim
   signoff/galia.toml levels --corner tt --samples 20` with --at fast=1 and
   with --at fast=0, at commit 32ee1f2 on the extracted core, gave
   thresholds over the same range as the plot (FAST 9.30 uA to 10.39 uA,
   SLOW 1.88 uA to 2.06 uA), with Spearman rank correlations against the
   sample number of -0.04 (FAST) and -0.28 (SLOW). Of 20 independent
   samples, a correlation beyond plus or minus 0.44 comes 5 % of the time. The prbs bench
   at tt, FAST and 20 uA over the same 20 samples gave +0.02 for
   eye_height_mv.

   The draws themselves were checked in a scratch configuration outside the
   repository, with `signoff sim --samples 100` (seeds 1 to 100). Six kit
   devices, sg13_lv_nmos and sg13_lv_pmos at three sizes each, at a fixed
   bias gave rank correlations of their drain currents with the sample
   number from -0.02 to +0.15 (5 % limit 0.20), and 30 agauss draws of one
   deck gave 3 of 30 above that limit against the sample number, 16 of
   their 435 pairs above it against each other and 43 of 900 pairs above
   it from one seed to the next, where chance gives 1.5, 22 and 45. The
   rise was not in the samples, and the draws of consecutive seeds are
   independent as far as these tests can tell.
