Design review
=============

The channel plan was reviewed before design work by reviewers who saw only the
requirements and the plan. Each finding below was worked as a concrete case.
The table gives the failing case, its severity, the fix taken into the plan (or
the reason for none), and the bench or run that covers it. Rows named in the
last column are in ``signoff/exg_channel.toml``; a row that is not met yet is in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - M1's gate is cross-coupled to X2 and its drain is X1, so Vsd(M1) equals
       Vsg(M1), which spreads over process, temperature and range far beyond
       the 60 mV window that 0.55 V leaves.
     - high
     - An NMOS source follower (MS1, MS2) in each cross-coupling path, its
       current stepped with RANGE, so that Vsd(M1) = Vsg(M1) - Vgs(MS).
     - ``ota_dc`` vsd_m1_ut, row vsd_m1 (4 UT or more)
   * - 2
     - Forward-biased source junctions of the devices whose wells are the
       inputs leak into nodes held only by Tohm pseudo-resistors, so f_L rises.
     - high
     - DC chain referred to VREF, so only M1 and M2 are forward-biased, by
       about Vsd(M1). Budget 25 fA per input.
     - ``ota_dc`` junction_fa, row junction; ``ac`` fl_hz, row fl
   * - 3
     - The first noise budget left out the EPFP noise factors and reached
       23 uVrms against 20 uVrms.
     - high
     - Ib = Ia = 12 nA, aux current not stepped, noise listed by contribution.
     - ``noise`` vn_uvrms with each device group's share
   * - 4
     - The aux branch had two current sources in series, so VG drifted to a
       rail.
     - high
     - Sources of M5 and M6 at VREF, sinks M7 and M8 set the current, and
       ``vref_buf`` sources it. M5 and M6 are split into ten units, one left on
       in EMG.
     - ``ota_dc`` vg_mv; ``gm`` eta
   * - 5
     - A gate-driven pair cannot follow VREF +- 75 mV at 0.55 V.
     - high
     - Bulk-driven PMOS input pairs in ``out_buf`` and ``vref_buf``.
     - ``followers``, rows follower_buf and follower_ref
   * - 6
     - Headroom was budgeted at 0 C only, and 0.55 V at 70 C left +- 39 mV of
       output swing.
     - high
     - Levels budgeted at 70 C too, a fourth corner fast_hot_low.
     - ``tran`` at fast_hot_low, locked row function
   * - 7
     - Four non-dominant poles near 20 kHz cost 42 degrees at the slow_cold EMG
       crossover.
     - high
     - At most 25 degrees of non-dominant phase at that crossover.
     - ``loop`` pm_deg and crossover_hz, locked row pm
   * - 8
     - From VDD = 0 the inputs charge through Pohm pseudo-resistors, so
       settling takes hours at slow_cold while benches start from the
       operating point.
     - medium
     - Benches start from the operating point, and a power-up target records
       the settling times.
     - ``make powerup``, results in the README
   * - 9
     - The level-shift followers add about 14.7 uVrms, and the total reaches
       22.4 uVrms at eta = 0.15.
     - high
     - Followers in the power and noise budgets, their share measured, with
       capacitive cross-coupling as the fallback.
     - ``noise`` vn_followers_uvrms and followers_share_pct
   * - 10
     - With 4 UT on both devices either side of OTAO, 0.55 V at 70 C leaves
       +- 38 mV of swing.
     - high
     - Cascodes biased by density ratio, with 3 UT under the PMOS cascode.
     - ``tran`` at fast_hot_low; ``ota_dc`` offset_mv
   * - 11
     - With X at VREF and Vsd(M1) at 6 UT the tail keeps 3.3 UT at
       fast_hot_low.
     - high
     - Vsd(M1) at most 5 UT at 70 C, X slightly below VREF, VREF held within
       10 mV of VDD/2.
     - ``ota_dc`` tail_ut, row tail_headroom
   * - 12
     - With a = 1 and eta = 0.15 the positive-feedback loop gain is 0.867,
       above 0.85, and Gm moves 7% per 1% of a.
     - high
     - a set near 0.8 by the follower's own body effect.
     - ``gm`` a and latch_ratio, row latch. The ratio needs each device's
       small-signal gm, so the Gm script measures it on replicas rather than
       ``ota_dc``
   * - 13
     - M1 out of weak inversion in EMG drops Gm(EMG)/Gm(ECG) to 8.4.
     - high
     - M1 at an inversion coefficient of 0.01 or less in EMG.
     - ``gm`` gm_ratio, row gm_step (9.5 or more); ``ac`` at range 1, locked
       row fh_emg; ``bias`` step_ratio, row range_step
   * - 14
     - A RANGE change steps the OTA offset and drives OTAO towards a rail for
       a long recovery.
     - medium
     - RANGE is static, and the power-up target steps RANGE and records the
       recovery.
     - ``make powerup``, results in the README

Minor findings are covered as follows. The latch criterion is the row latch
(0.85 or less, both ranges, every corner). The Gm script prints the ideal
(n+2)/(n-1) gmb beside its prediction from the measured n and a. ``ota_dc``
prints vg_mv at every corner. The README lists each bench's CPU time.

Changes from the reviewed plan
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Change
     - Reason
     - Covered by
   * - Fold sinks at 2 Ib (Io = Ib) instead of Ib + Ib/4
     - With a smaller sink one input device can outgrow it and latch the pair
       (design notes, latched input pair)
     - ``ota_dc`` and ``ac`` at both ranges; row latch
   * - Followers at 1 NBR and 3 NBF units, 4 nA in ECG and 13 nA in EMG,
       instead of If = Ib/2 stepped with RANGE
     - Supply power in EMG (design notes, supply power, attempt 3). Vsd(M1)
       rises by about 1.4 UT in EMG.
     - rows vsd_m1 and tail_headroom; ``noise`` followers' share
   * - The model's upper edge from the two poles of the core's nodal
       equations, with R_EL on each input, and the buffer's pole, instead of
       one pole at 1/(2 pi (R Cin + tau_c + tau_buf)) with
       tau_c = CL (Cin + Cf + Cp) / (Gm Cf)
     - The plan's tau_c leaves out Cf's own load on OTAO, and the sum of the
       time constants is only the first coefficient of the core's
       denominator, whose two poles lie far apart. At tt the sum gives 261 Hz
       in ECG and 3204 Hz in EMG, the poles 334 and 3596 Hz, against 335 and
       4041 Hz on the extracted channel (design notes, real-number model).
     - ``model`` bench fh_sum_hz, fh_cascade_hz; row model_fh
   * - The crossed aux outputs are caught by fh_emg, not fh_ecg
     - The plan expected Gm to fall to about n/(n-1) gmb and fh_ecg to fail
       at every corner. Measured, Gm falls to 248 nS from 542 nS at tt and
       the ECG edge stays inside its row, while the EMG edge falls far below
       2 kHz (design notes, planted circuit faults).
     - fault aux_outputs_crossed
   * - Buffer ECG tail of four 2 um devices in series, off PMOS
       2.5/2 um, loads 0.45/32 um
     - A narrow tail and a wide off PMOS spread the ECG edge over 171 to
       465 Hz at the crossings
     - rows of ``signoff/exg_edges.toml``
   * - Input noise summed by trapezoids of the input density
     - ngspice's inoise_total refers each interval through the gain at its
       upper end and read 11% low at 70 C
     - ``noise`` vn_uvrms, rows noise_ecg and noise_emg
   * - ``out_buf`` input devices with the gate tied to their own well
     - Keeps the source-to-well junction forward-biased by no more than the
       tail's 6 UT at 70 C
     - row follower_buf

Second review
-------------

Four further cases were found by reading the plan against the specification.
They are numbered S1 to S4 here, because the review of the first cut below
uses the plan review's own numbers and takes them up.
Each was checked by the shortest simulation that shows it, on the schematic
at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The diode-connected aux inputs M5 and M6 have Vsd = Vsg, which the
       Vsg spread over process, temperature and range drives towards zero. At
       fast_hot ECG, Vsd(M5) is 0.67 UT (``ota_dc``), the aux gain collapses
       and Gm falls 33% below its prediction (``gm``). At the other end,
       Vsg(M5) leaves VG at 35 mV at slow_cold ECG and near 1 mV at slow_cold
       EMG, where the sinks M7 and M8 are in triode and the tail keeps
       0.34 UT.
     - high
     - Open. A level shift between the drain and the gate of M5 and M6 is
       planned for the corner work.
     - ``ota_dc`` vsd_m5_ut, row aux_diode (4 UT or more); ``gm``
       gm_error_pct, row gm_model
   * - S2
     - The follower-coupled input stage cannot meet the ECG noise limit
       within both power limits. At tt the channel gives 58.1 uVrms against
       20 uVrms, dominated by flicker noise of the pair, followers and aux.
     - high
     - Open. Capacitive cross-coupling, which also removes the followers'
       current, is the next lever, with the budgets redone for it.
     - ``noise`` vn_uvrms and each group's share, locked row noise_ecg
   * - S3
     - Vsd(M1) is a PMOS level less an NMOS level, so a wafer with skewed
       P and N devices moves it where no tt, ss or ff corner looks.
     - high
     - Open. Not yet simulated; skewed corners at 0.55 V, 0 C and 70 C are
       to be added as rows.
     - pending item skewed_corners
   * - S4
     - The junction current's conductance raises the DC gain from the OTA
       input to OTAO above one, so the OTA offset grows at OTAO and the swing
       budget at fast_hot_low fails. At tt ECG OTAO already sits 7.6 mV
       below VREF from the junction current through the pseudo-resistor alone.
     - high
     - Open. The offset is budgeted at OTAO, where 18 mV is allowed at
       fast_hot_low.
     - ``ota_dc`` offset_mv, row otao_offset (3 sigma within 18 mV at
       fast_hot_low)

Review of the first cut
-----------------------

The first cut was measured as a netlist at every corner, and the plan's second
revision carries the fixes. The rows keep the review's numbers. Where a fix of
the plan's turned out wrong, the row says so and names the fix taken instead.
Figures come from the runs named in the design notes (section Second revision:
measurements and attempts), on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 15
     - The input wells leak a conductance (37 pS at tt), far above the
       pseudo-resistor's, so the DC gain from the OTA offset to OTAO is about
       100 at tt and over 1000 at 70 C, and mismatch samples end at a rail.
     - high
     - DC servo inside the OTA, hv pseudo-resistors, well widths counted.
       OTAO holds within 3.3 mV of VREF in the mismatch samples at tt, and
       the transient gain's samples stay at 33.08 dB or more.
     - ``servo`` offset_mv, row otao_vref; ``ota_dc`` offset_mv, row
       otao_offset; locked row function_mismatch
   * - 16
     - The aux diodes leave saturation hot (0.67 UT at fast_hot ECG) and let
       VG collapse cold (35 mV ECG, 1 mV EMG at slow_cold).
     - high
     - The level shift from M5's drain to its gate does not fit: it must
       vanish at slow_cold and exceed 4 UT less Vsg(M5) at fast_hot, while a
       threshold-based shift is largest at slow_cold. A denser M5 keeps its
       Vsd above 4 UT instead, and the aux sources must then follow the top
       of the stack. Three attempts are recorded; open.
     - ``ota_dc`` vsd_m5_ut, tail_ut, vsd_m1_ut; rows aux_diode,
       tail_headroom, vsd_m1
   * - 17
     - Flicker and junction noise, not thermal noise, set the noise row
       (58.1 uVrms at tt, 49.5 of it flicker).
     - high
     - ``noise`` prints flicker, junction, thermal, gate and servo noise
       apart. Cin is 20 pF. The correction stage's mirrors carry more area
       (27 uVrms at tt ECG, from 77 in the first trial build); the servo's
       own amplifier (37 uVrms) and the pair's flicker stay open.
     - ``noise`` vn_flicker_uvrms and the other kinds, locked row noise_ecg
   * - 18
     - The lv pseudo-resistor falls to 0.038 Tohm at fast_hot.
     - high
     - Two series sg13_hv_pmos of 0.3/20 um, 157 Tohm at tt and 3.3 Tohm at
       fast_hot, with the shared well on the driven terminal. f_L now follows
       the servo, not the pseudo-resistors.
     - ``pseudo_res`` r_tohm, row pseudo_resistance; ``ac`` fl_hz, row fl
   * - 19
     - Newton needs a hint on every node, and slow_cold finds no operating
       point.
     - high
     - Newton, with gmin and source stepping and no settling transient,
       finds every corner and range from one set of hints typed out at
       slow_cold, with reltol = 1e-3 and vntol = 100 uV. A hint still sits on
       every main node, so the finding stays open.
     - pending item newton
   * - 20
     - R Cin adds to the loop's time constant, so the EMG edge falls short
       with Cin of 30 pF.
     - high
     - Cin 20 pF and Cf 400 fF as planned, CL of 16 units, and an output
       buffer whose ECG tail adds to the ECG time constant alone (design
       notes, upper edge, as sized now).
     - ``ac`` fh_hz, rows fh_ecg and fh_emg, and the same rows at the
       crossings in ``signoff/exg_edges.toml``
   * - 21
     - A servo crossing below the input's own corner closes a loop with two
       integrators and peaks.
     - high
     - Servo crossing at twice the input's corner or more. Narrower wells,
       a shorter R_s and three times the servo amplifier's current give
       61 degrees or more at every corner. The high-pass at 70 C is then
       23 to 37 Hz.
     - ``loop_servo``, row servo_pm; ``ac`` gain_db from 0.1 Hz, row gain
   * - 22
     - X cannot follow VREF by a fixed ratio over the corners.
     - high
     - The plan's replica of Vsg(M3) above the VG floor leaves M3 in triode
       at fast_hot ECG (X near 105 mV against 205 mV for its saturation).
       X must follow the top of the stack instead; a tail headroom loop held
       the tail at 5.7 to 6.3 UT but the slow_cold window still closes
       through Vsd(M1)'s spread. Open.
     - ``ota_dc`` x_margin_ut and fwd_ut, in the trial build
   * - 23
     - Thin-oxide gate current on the servo's integrator node would move
       OTAO by volts at tt.
     - high
     - Only hv gates, hv diffusions and MIM plates on the integrator nodes;
       the node's leakage times R_s is 0.13 mV at slow_cold and 0.025 mV at
       tt (``servo_block``).
     - ``servo_block`` leak_mv at every corner
   * - 24
     - The servo's R_s is a noise source of its own.
     - medium
     - C_s of two units per side. The servo's amplifier, not R_s, dominates:
       37 uVrms at the input at tt ECG in the channel (``noise``), twelve
       times the budget. Open.
     - ``noise`` vn_servo_uvrms
   * - 25
     - A weak-inversion steering pair cannot reach 20 mV of correction.
     - high
     - The correction stage uses a bulk-driven pair, whose low gain spreads
       the input range about fivefold, instead of source degeneration, which
       needs resistors of hundreds of Mohm that the kit cannot give at these
       levels. Its full swing corrects 23 to 35 mV at the input, against
       40 mV. Open.
     - ``servo_range`` full_scale_mv, row servo_full_scale
   * - 26
     - The well budget, the slow_cold window and the flicker line pull M1
       to M4 apart.
     - high
     - Measured: each 100 um of low diffusion adds about 1 nS at fast_hot,
       and M3 below about 100 um closes the slow_cold EMG window. Open, with
       the noise row.
     - ``ota_dc`` well_g_ps, in the trial build; ``noise``
