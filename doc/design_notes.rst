Design notes
============

Each failure met while the channel was brought up is kept here with its cause
and its fix. Figures come from the schematic, with the kit's estimated wire
loads, in the run named beside them, except in the section on the drawn core,
which says where a figure comes from the extracted layout, and in the section
on the model, which says where a figure comes from the model.

Input stage
-----------

Latched input pair
   With the fold sinks at Ib + Io and Io = Ib/4, one input device can carry
   more than its sink. Its fold node then rises to X, the device enters triode,
   the cross-coupled pair holds the imbalance and OTAO sits at a rail. The DC
   solver found this state as readily as the working one. The sinks now carry
   2 Ib (Io = Ib), the whole tail current, so that no branch can outgrow its
   sink. This costs 18 nA in ECG and 180 nA in EMG over the plan.

Cross-coupled load headroom
   With follower devices of W/L = 2 the followers' Vgs left Vsd(M1) at 1.6 UT.
   MS1 and MS2 were widened to 30 um and then to 45/1 um, which puts Vsd(M1)
   near 5 UT at tt.

Aux switch drop
   The 1 um switch in series with the nine EMG-off aux units dropped about
   30 mV. It is 4 um wide now.

Output mirror
   The PMOS cascode mirror sat at 1.8 UT. MBP was made 0.3/10 um so that the
   replica density sets the mirror at 3 UT.

Closed-loop gain margin
   With 1 um cascodes the whole-channel transient gain at tt ECG was
   33.01 dB against its 33 dB floor, because the OTA's open-loop gain leaves
   the channel 0.7 dB short of Cin/Cf. Lengthening both cascodes to 2 um at
   the same width raised the AC gain by 0.1 dB and the transient gain to
   33.11 dB (``signoff run signoff/exg_channel.toml``). Lengthening the NMOS
   cascodes at the old density raised the gain to 33.76 dB but lifted the fold
   nodes, so the sinks drew more and EMG power reached 351.8 nW; lengthening
   the PMOS cascodes alone changed nothing. More open-loop gain is still
   wanted.

Junction leakage into the inputs
   The kit's MOS model carries a drain-bulk leakage that grows with width,
   about 4 fA per um at 170 mV and 27 C and about 75 times that at 70 C. It
   flows into the input wells, which only the pseudo-resistors hold, so the
   junction row, f_L and the OTA offset miss at the hot corners
   (``signoff run signoff/exg_channel.toml``: 1352 fA and 16 Hz at fast_hot).
   This is open and is the first task of the corner work.

Pseudo-resistor at 70 C
   The two series PMOS (0.15/20 um) give 3.2 Tohm at tt and 0.038 Tohm at
   fast_hot (``pseudo_res`` bench). Open, with the junction item above.

Blocks around the OTA
---------------------

Bias generator
   The IBIAS input diode is split into five units, four saturated and one a
   diode, with a PMOS level shift that holds the input device's drain near the
   consumers' Vds. The switched EMG branches are stacked and pulled off with a
   negative Vgs in ECG, so that their leakage stays out of PBR. The RANGE inverters use long PMOS and two short NMOS in series, since
   a long lv NMOS leaks more than two short ones.

Output buffer input pair
   The plan drives the buffer's input devices by the bulk with a fixed gate.
   The first cut ties each input device's gate to its own well instead, so the
   tail follows the input at about 6 UT and the source-to-well junction stays
   forward-biased by no more than that at 70 C. This is a change from the
   reviewed plan and is listed in the design review.

Output buffer tail at 70 C
   The ECG tail was cut to 0.4 nA so that the buffer's closed-loop time
   constant into the 2 pF load reaches 242 us at tt. At ff and 70 C the
   0.3/16 um lv NMOS of the mirror carries about 0.5 nA at zero Vgs, which is
   more than either branch. With a 0.45 nA tail the diode M3 fell to 2 mV,
   OUTA sat 100 mV below IN, the gain at 10 Hz fell to 0.88 and
   ``buf_dev_pct`` reached 8.6% at fast_hot_low. No NMOS geometry lowers that floor enough (0.3/32 um still
   carries 0.3 nA). ML, a PMOS held off with its gate on VDD, now adds its own
   off current to the tail: 0.64 nA at ff and 70 C and 17 pA at tt. The gain
   at 10 Hz is back to 0.98, and OUTA sits 38 mV below IN there (22 mV with
   the former 2 nA tail). The fix relies on the PMOS leaking as much as the
   NMOS, which the ff corner gives and a fast-N/slow-P corner would not.
   The tail, ML and the mirror were resized later (ECG edge at the
   crossings, attempts).

Reference buffer mirror
   The follower's NMOS mirror is 0.15/200 um, because wider lv NMOS show an
   Early voltage near 1 V in weak inversion.

Reference buffer at 70 C
   ``vref_buf`` keeps the plan's bulk-driven pair with its gates on PBF, and
   at 70 C its wells sit far below its tail. In ``followers`` at fast_hot
   (2026-12-25), with MID held at 0.275, 0.35 and 0.425 V, the tail node is at
   0.567, 0.587 and 0.604 V, so the input well is 0.29 to 0.18 V forward
   biased, and the gain is 0.932, 0.983 and 0.999 (row follower_ref, 5.2%).
   Three gate connections were tried on a scratch copy of the netlist, at
   every corner: gates on their own wells, as in ``out_buf``, broke the loop
   at fast_hot (gain 0.003 to 0.65) and gave 7 to 10% at tt; gates on VSS
   gave gains below 0.1 everywhere; gates on MID or N3 carry the bench's test
   signal, so those runs say nothing. The row stays open.

DC servo
--------

The figures below come from ``signoff sim sim/servo.toml servo_block`` at
each corner.

Servo resistor well
   A floating well on R_s, as in ``pseudo_res``, passes its substrate
   junction current, tenths of a pA at 70 C, through half of R_s and would put
   tens of mV on OTAO. The four R_s devices share one well on VREF instead,
   and each device has its gate on its own outer terminal, so that the element
   still saturates alike in both directions.

Operating point at slow_cold
   R_s is 330 Tohm at slow_cold. With the diode-connected form of the
   pseudo-resistor, Newton did not settle the integrator nodes within the
   configuration's reltol there, and gmin and source stepping failed as well.
   Two such resistors alone needed between 6000 and 12000 Newton iterations.
   With the gates on the outer terminals, gmin = 1e-20 and vntol = 1e-4 in the
   bench, every corner and the bench's swing points converge by Newton. Swing
   points beyond 200 mV still fail at slow_cold. The result also depends on
   the MIM orientation: the Miller capacitors keep their top plate on VCM, and
   moving it to the outputs broke slow_cold again.

Common-mode loop
   Two differential pairs comparing each output with VREF could not hold the
   common mode at the 150 mV swing. At slow_cold the VREF-side device had to
   carry its whole tail with Vgs below 180 mV, which the hv NMOS cannot do
   without hundreds of um of gate on the outputs, and every ratio error
   between the output source and its sink was magnified by the pairs'
   saturation into 30 to 70 mV of common-mode shift at full swing. The outputs
   are now averaged by hv pseudo-resistors with a MIM unit across each, and
   compared with a replica network from VREF, so that the wells' leakage
   cancels. A sink on each output takes the ratio errors, driven from the
   high-impedance node VCM, and the loop is compensated by Miller capacitors
   from the outputs to VCM.

DC gain at 70 C
   The averaging resistors load the outputs. At 20/1 um they held the DC gain
   at fast_hot_low to 26 dB, which left 17 mV on OTAO at full swing. They
   are 1/1 um now (7 Tohm at 27 C), and the output and load devices are 4 um
   long, which gives 42 dB at fast_hot_low and 59 dB at tt.

Servo noise
   The integrator's own amplifier, at 7 pA per input device, puts about
   25 uV/sqrt(Hz) on SERVOP - SERVON in band. With k = 0.1 that is about
   30 uVrms referred to the channel input from 0.5 to 150 Hz at tt
   (``servo_noise_uvrms``), against
   the 3 uVrms that the noise table gives the servo, which counted R_s
   alone. This is open: white noise falls only with the input pair's
   current, and a tenfold cut needs about a hundred times the current.

Simulation
----------

Operating point
   The DC loop closes through Tohm pseudo-resistors, and the cross-coupled
   pair has a latched solution besides the working one. Newton from the
   default start fails, and gmin and source stepping fail too. Hints for the
   OTA nodes alone made Newton converge in some runs only: with hints taken
   from a settled transient, a random 5 mV error on each node made one start
   in four fail at tt ECG, and each change of the output branch made other
   benches fail. Newton converged whenever every circuit node, the bias,
   reference and buffer internals and the pseudo-resistor midpoints included,
   had a hint. ``scripts/hints.py`` now types out a hint for every node, as a
   range-dependent fraction of VDD read off the tt operating points, for the
   three bench hierarchies (``benches/hints/``). With them every channel bench
   converges by Newton at tt and at 70 C.

   ngspice's own fallback, a 10 us transient, left the channel in a false
   state (VREF at 368 mV, OTAO at 165 mV), so a failed op falls back to a
   20 s settling transient (``optran 1 1 1 1m 20 0``, 10 ms steps in the loop
   bench, where 1 ms steps stopped at tt ECG). At tt ECG this gave f_L within
   2% of the Newton solution. Taking every op from a settling transient alone,
   with no Newton attempt, failed at tt. The AC benches run ``op`` ahead of
   ``ac``, because without it the loop bench failed at tt ECG.

   At slow_cold the tt hints are far from the levels (VG near 35 mV against a
   hint of 170 mV), Newton fails and leaves NaNs behind, and in several
   benches the settling transient then fails too. The input common mode is not
   settled after 20 s there either, because the pseudo-resistors reach
   110 Tohm. This stays open for the corner work, together with the aux
   levels that cause it.

gmin
   The default gmin of 1e-12 S is larger than a pseudo-resistor's
   conductance. The configuration sets gmin = 1e-15.

MIM top-plate resistance
   The cap_cmim model puts a 55 mOhm resistor at the top plate. On the
   high-impedance OTA side it spoiled the operating point in double precision,
   so every unit has its bottom plate on AP, AN and OTAO.

Time step on the RANGE and IBIAS lines
   Transients stopped with "timestep too small" on the RANGE and IBIAS nodes,
   both while VDD ramped and in mismatch samples. The benches give RANGE
   100 fF and IBIAS 1 pF of line capacitance, and the transient decks set
   abstol = 1e-15. A global abstol of 1e-15 stalled the Gm script's replica
   operating point at fast_hot, so the tolerance stays in the decks.

Supply power
------------

The first full cut drew 63.2 nW in ECG and 437 nW in EMG at tt
(``signoff run signoff/exg_channel.toml``), against 60 nW and 350 nW. The
attempts, each run with ``signoff sim signoff/exg_channel.toml power ota_dc ac
loop tran --corner tt``:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - ECG
     - EMG
     - Result
   * - 1
     - Io = Ib/2 with the output branch halved, ``out_buf`` tail halved
     - 54.1 nW
     - 350.4 nW
     - rejected: in EMG the AC bench converged to the latched state (gain
       -58.7 dB, OTAO at 600 mV, one fold node at 272 mV)
   * - 2
     - Io = Ib kept, ``out_buf`` tail 3 units, followers at 4 NBR units
     - 58.7 nW
     - 394.6 nW
     - EMG missed
   * - 3
     - followers at 1 NBR and 3 NBF units (4 nA ECG, 13 nA EMG), cascode bias
       replica at 1 unit, ``out_buf`` tail 2 units
     - 56.8 nW
     - 346.7 nW
     - both met at tt

Noise by kind
-------------

Besides each device group's share, ``scripts/noise_share.py`` splits the
integrated output noise of the ``noise`` bench by the kind of each noise
generator, and refers each kind to the input by inoise_band over
onoise_total, as it does for the groups. inoise_band is the bench's own sum of
the input-referred density over the band, by trapezoids on 100 points a
decade, which it writes into the noise2 plot beside ngspice's totals. Every
generator in the noise2 plot is counted, the bench's own ADC capacitor and
RANGE resistor included, so the kinds add up to vn_uvrms. A generator whose name is not in the table below
fails the script, and so does a set of generators that falls short of
onoise_total by more than 0.1%.

Generator names
   ngspice 45 names a device's integrated noise v(onoise_total_DEVICE) and
   each of its generators v(onoise_total_DEVICE_GENERATOR). DEVICE is the
   element letter (n for OSDI, d, r) followed by the instance path, and for
   the kit's MOS wrappers it ends in the inner instance (``nsg13_lv_pmos``).
   The names were read off the variable list of the bench's ASCII raw file
   after ``signoff sim signoff/exg_channel.toml noise --corner tt --samples 0``
   (``build/signoff/exg_channel.sim.noise/spec/noise/tt_range_0/noise.raw``).
   The channel holds no diode, so the diode names come from
   ``tests/cases/kit_noise.sp``, which the tests run at 27 C and 70 C with the
   kit's tt models.

   .. list-table::
      :header-rows: 1

      * - Model
        - Generator
        - Kind
        - Source
      * - psp103 (sg13_lv and sg13_hv MOS)
        - flicker, twice
        - flicker
        - channel and edge transistor
      * - psp103
        - idid, ididedge
        - thermal
        - channel and edge transistor
      * - psp103
        - igig
        - thermal
        - channel noise correlated with the induced gate noise
      * - psp103
        - igs, igd
        - gate
        - 2q|Ig| of the gate tunnelling current
      * - psp103
        - ibs, ibd
        - junction
        - 2q|I| of the source and drain junctions, plus impact ionisation
      * - psp103
        - rgate, rbulk, rwell, rdrain, rsource, rjund, rjuns
        - thermal
        - parasitic resistances
      * - r3_cmc (rppd)
        - body thermal noise, end 1 and end 2 resistance thermal noise
        - thermal
        - body and contacts
      * - r3_cmc
        - body 1/f noise
        - flicker
        - body
      * - r3_cmc
        - end 1 and end 2 parasitic shot noise
        - junction
        - junction to the substrate
      * - diode (dantenna, dpantenna)
        - id, rs, 1overf
        - junction, thermal, flicker
        - junction current, series resistance, flicker
      * - resistor (cap_cmim plate, plain R)
        - thermal, 1overf
        - thermal, flicker
        - resistance

   igig is not gate-current noise. In the psp103 source its density is the
   thermal factor nt over mig, and it drives the drain through migid as well
   as the gate. The sg13_hv devices, whose model has no gate current, show
   igig but zero igs and igd, and in the channel igig follows idid (0.63 of
   it in ECG, 0.66 in EMG). The 9.0 uVrms that the LAIMER-EXG architecture
   (section Budgets) lists as gate current is this igig term. The gate
   current's own shot noise is 0.3 uVrms at tt ECG.

   Every junction generator (ibs, ibd, the diodes' id, the rppd ends' shot
   noise) and both gate generators are present and non-zero at 27 C and at
   70 C, in ``kit_noise.sp`` and in the bench at tt and fast_hot.

Raw-file hazards
   psp103 names both flicker generators "flicker", and in this channel the
   first one (the edge transistor's) is zero. A reader that keys vectors by
   name keeps that one and loses the channel flicker, so ``spice_raw`` keeps
   every column in file order. The r3_cmc names contain spaces, so variable
   lines are split on tabs. The per-generator inoise vectors of noise2 carry
   the output-referred values, so they are not used.

Servo
   Every generator of a device under ``xch.xservo`` counts as servo noise
   whatever its kind, and that device is left out of the groups. While no
   device sits there, vn_servo_uvrms and servo_share_pct are not printed and
   the script writes a note to the bench's post.log instead, because a zero
   would pass any servo row.

Input referral
   One ratio for every kind is exact only where the gain is flat over the
   band. Against an integral of each generator's density over the gain at
   each frequency (noise1 plot), the kinds agree within 5% at tt. At fast_hot
   ECG, where f_L is 17 Hz, the integral gives flicker 1136 and junction
   183 uVrms against the ratio's 1033 and 296 uVrms.

Results, with ``signoff sim signoff/exg_channel.toml noise --corner tt --samples 0``
and ``--corner fast_hot`` (uVrms, share of the noise power):

.. list-table::
   :header-rows: 1

   * - Kind
     - tt ECG
     - tt EMG
     - fast_hot ECG
   * - flicker
     - 49.5 (72.6%)
     - 63.5 (74.3%)
     - 1033 (90.8%)
   * - junction
     - 25.4 (19.1%)
     - 7.9 (1.1%)
     - 296 (7.5%)
   * - thermal
     - 16.8 (8.4%)
     - 36.5 (24.6%)
     - 142 (1.7%)
   * - gate
     - 0.31 (0.003%)
     - 0.69 (0.009%)
     - 5.6 (0.003%)
   * - servo
     - no device
     - no device
     - no device
   * - total (vn_uvrms)
     - 58.1
     - 73.7
     - 1084

From tt to fast_hot the junction term grows 12 times in amplitude, but in
this cut flicker still leads at 70 C, because with f_L at 17 Hz the gain at
the bottom of the ECG band collapses and the OTA's low-frequency noise is
referred to the input through it.

Corner crossings and power-up
-----------------------------

Two make targets run benches outside CI, at corners that the channel's
configuration does not hold. ``make crossings`` runs every bench of
``sim/crossings.toml`` at each of its corners with ``--samples 0``, in both
ranges where the deck reads the range parameter, and writes what each run
printed to ``build/crossings/summary.txt``. A failed run makes the target
fail once every run is done. ``BENCHES`` and ``CORNERS`` on the make command
line narrow it. ``make powerup`` runs the power-up bench of
``sim/powerup.toml`` at tt, slow_cold and fast_hot in both ranges and writes
``build/powerup/summary.txt``.

The crossings take the process corners to the other ends of supply and
temperature, and swap the passives against slow_cold and fast_hot_low:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - Resistors
     - MIM
   * - slow_hot_high
     - ss
     - 0.7 V
     - 70 C
     - typ
     - typ
   * - fast_cold_low
     - ff
     - 0.55 V
     - 0 C
     - typ
     - typ
   * - sf_cold, sf_hot
     - sf
     - 0.55 V
     - 0 C, 70 C
     - typ
     - typ
   * - fs_cold, fs_hot
     - fs
     - 0.55 V
     - 0 C, 70 C
     - typ
     - typ
   * - slow_cold_swapped
     - ss
     - 0.55 V
     - 0 C
     - bcs
     - wcs
   * - fast_hot_low_swapped
     - ff
     - 0.55 V
     - 70 C
     - wcs
     - bcs

The figures below come from ``make crossings BENCHES="ota_dc followers
pseudo_res"``, which ran each of those benches at every corner. ``ota_dc``
found no operating point at fs_cold and slow_cold_swapped in either range:
Newton, gmin and source stepping and the settling transient all failed, as at
slow_cold. Both corners have slow PMOS at 0 C. Against the channel's rows,
the junction current misses at every 70 C corner, the pseudo-resistance at
fast_cold_low, sf_hot, fs_hot and fast_hot_low_swapped, and vsd_m1 in ECG at
sf_cold, sf_hot and fast_hot_low_swapped. Both followers hold their gain
within 1.9% at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - pseudo_res
     - vsd_m1_ut
     - tail_ut
     - vsd_m5_ut
     - junction_fa
     - offset_mv
     - buf_dev_pct
     - ref_dev_pct
   * - slow_hot_high
     - 1.99 Tohm
     - 4.12, 5.50
     - 7.86, 6.33
     - 3.03, 5.78
     - 46.6, 21.1
     - 133.4, 36.4
     - 0.11, 0.10
     - 0.86, 0.97
   * - fast_cold_low
     - 0.85 Tohm
     - 5.05, 6.44
     - 6.96, 5.45
     - 4.30, 7.08
     - 3.9, 1.6
     - 0.13, 0.05
     - 0.09, 0.35
     - 0.05, 0.40
   * - sf_cold
     - 3.49 Tohm
     - 3.85, 5.26
     - 8.20, 6.57
     - 5.20, 7.90
     - 6.1, 4.3
     - -0.28, 0.06
     - 0.13, 0.61
     - 0.08, 0.55
   * - sf_hot
     - 0.12 Tohm
     - 2.88, 4.14
     - 7.04, 5.28
     - 1.00, 3.33
     - 188, 388
     - -6.6, -81.3
     - 0.37, 1.14
     - 0.85, 1.07
   * - fs_cold
     - 31.1 Tohm
     - failed
     - failed
     - failed
     - failed
     - failed
     - 0.28, 1.06
     - 0.38, 0.75
   * - fs_hot
     - 0.92 Tohm
     - 5.24, 6.66
     - 4.42, 2.78
     - 2.60, 5.26
     - 30.9, 30.2
     - 31.9, -12.1
     - 0.35, 0.66
     - 0.52, 1.01
   * - slow_cold_swapped
     - 110 Tohm
     - failed
     - failed
     - failed
     - failed
     - failed
     - 0.46, 0.99
     - 0.57, 0.57
   * - fast_hot_low_swapped
     - 0.038 Tohm
     - 3.71, 5.04
     - 6.38, 4.36
     - 0.70, 2.86
     - 1134, 150
     - 33.6, 0.93
     - 0.14, 0.20
     - 1.67, 1.85

Each pair is ECG, then EMG. ``pseudo_res`` has no range.

``tran`` was run at one crossing alone, with ``make crossings BENCHES=tran
CORNERS=sf_cold``. It gave 33.33 dB in ECG and 33.51 dB in EMG, and took
about 20 s for both ranges.

``make powerup CORNERS=tt`` gave the figures below. The settling band is
1 mV about the mean of the last second before each edge, so a settling time
near 19.9 s means that OTAO did not settle inside the 20 s window. The figures
are the first cut's, without the servo, which is not in the channel yet.

.. list-table::
   :header-rows: 1

   * - tt
     - Starts in ECG
     - Starts in EMG
   * - OTAO settling after the VDD ramp
     - 2.14 s
     - 1.18 s
   * - OTAO settling after RANGE flips
     - 1.87 s
     - 1.84 s
   * - VREF settling after the VDD ramp
     - 1 ms
     - 1 ms
   * - OTAO less VREF before the flip
     - -7.6 mV
     - 0.0 mV

Second revision: measurements and attempts
-------------------------------------------

The second revision of the plan replaces the pseudo-resistors, triples Cin,
closes a DC servo around the OTA and gives the input wells and the aux chain
new rules. This revision of the channel carries the hv pseudo-resistors, Cin
of 100 units and Cf of 2, the ``dc_servo`` cell driving a correction stage in
the OTA, narrower input wells and a range-stepped output buffer. Unless a run
says otherwise, the figures come from the schematic, with the command named.
Where a paragraph speaks of the first trial build, it means the first
integration with the input wells and the correction stage at their first
sizes (M1 60 um, M3 150 um, M5 140 um, and a 0.5/8 um mirror at ten times),
which was measured and then resized.

hv pseudo-resistor
   Two series sg13_hv_pmos of 0.3/20 um give 157 Tohm at tt and 3.3 Tohm at
   fast_hot and fast_hot_low (``signoff sim signoff/exg_channel.toml
   pseudo_res``). At slow_cold the figure, about 300 Tohm, is at the solver's
   resolution. The shared well must sit on the driven terminal: on the middle
   node, its substrate junction (the kit's ddnwpsub, about 5 by 44 um) pulls
   that node away and R falls to 18 Tohm at tt and 0.08 Tohm at fast_hot
   (single-device deck, tt and ff models).

Substrate junction of a well
   signoff's list of kit devices holds ``isolbox`` but not ``ddnwpsub``, so a
   schematic that names ``ddnwpsub`` cannot be run. Each input well's
   junction is carried (beside the drawn core, in ``spice/exg_wells.spice``,
   since Magic extracts no such junction) as the kit's ``isolbox`` with its p-well
   terminal tied to the well, which shorts the isolbox's own p-well diode and
   leaves exactly its ddnwpsub diode. A 30 by 30 um junction passes 1.3 fA at
   slow_cold, 8.2 fA at tt and 2.7 pA at fast_hot at 0.3 V.

Input wells
   Diffusion leakage of an sg13_lv_pmos at fast_hot, both diffusions of a
   100 um device, gate on the diffusions, well at 0.3 V: 110 fA per um at
   50 mV reverse, 360 fA per um at 200 mV and 530 fA per um at 300 mV. At
   tt the same device passes 1.3 fA per um at 50 mV. In the OTA the well
   settles where the forward-biased diffusions (M1's source, 3 to 5 UT above
   the well) return the reverse leakage of the low diffusions (the fold
   node F and the aux node VG, 7 to 8 UT below it). The well's conductance is
   then about that leakage over UT, three to four times the zero-bias
   2.5 pS per um that the plan assumed. Measured with ``ota_dc``'s well_g_ps
   on the trial builds (ECG, then EMG):

   .. list-table::
      :header-rows: 1

      * - Width per well (M1, M3 or M4, M5 or M6)
        - tt
        - fast_hot
      * - 350 um (60, 150, 140)
        - 35, 47 pS
        - 2.43, 2.90 nS
      * - 230 um (60, 100, 70)
        -
        - 1.67, 2.03 nS
      * - 190 um (100, 60, 30, with Ia at 6 nA)
        - 19, 23 pS
        - 1.31, 1.59 nS

   The 0.6 nS that keeps the input's own corner at 5 Hz would need about
   40 um of low diffusion (F and VG) per well, which M3's W/L for the
   slow_cold window does not allow. With the 190 um well and Cin = 20 pF the
   input's own corner at fast_hot is 10 to 13 Hz, so f_L at 70 C is at least
   that, and the servo, which must cross at twice the corner, puts the
   channel's high-pass near 25 Hz. The junction shot noise of the 40 pA of
   leakage, integrated by Cin above that corner, is about 13 uVrms over the
   ECG band for both inputs. The fl row and the noise row at fast_hot and
   fast_hot_low stay open on this analysis. With M1 at 100 um and M3 at
   60 um the largest forward bias at fast_hot fell to 2.7 UT in ECG and
   3.5 UT in EMG, against 3.7 and 5.3 UT with the first cut's widths.

Aux levels, measured
   Vsg of M3 (150/0.5 um, bulk on source, Vsd 0.1 V) at the ECG current of
   12 nA and the EMG current of 120 nA, single-device deck with the corner's
   models, replaces the plan's estimates. X's window is bounded below by
   VG at 4 UT plus Vsg(M3) and by M3's own saturation (F at about 3.5 UT plus
   4 UT), and above by VDD less the tail's and M1's 4 UT each:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Vsg(M3) ECG
        - Vsg(M3) EMG
        - X at least, ECG
        - X at least, EMG
        - X at most
      * - slow_cold
        - 196 mV
        - 263 mV
        - 290 mV
        - 357 mV
        - 362 mV
      * - tt
        - 107 mV
        - 182 mV
        - 211 mV
        - 286 mV
        - 393 mV
      * - fast_hot
        - -13 mV
        - 74 mV
        - 205 mV
        - 205 mV
        - 464 mV
      * - fast_hot_low
        - -13 mV
        - 74 mV
        - 205 mV
        - 205 mV
        - 314 mV

   At fast_hot the lower edge is M3's saturation, not the VG floor, which the
   plan's table leaves out.

Aux chain, attempts
   The aux chain misses at slow_cold, where VG falls to 23 mV in ECG and
   9 mV in EMG after a 100 s power-up transient of the first trial build, and at
   fast_hot, where Vsd(M5) is 1.0 UT in ECG (``ota_dc``). Three attempts
   were run on a scratch copy of the OTA with ideal drives where named:

   1. The plan's fix, aux sources at a replica Vsg of M3 above the VG floor,
      puts X at the floor plus Vsg(M3). At fast_hot in ECG that is about
      105 mV, while M3's saturation needs 205 mV, so M3 runs near 0.5 UT in
      triode. A level shift from M5's drain to its gate cannot help either:
      it must vanish at slow_cold, where VG has no room below it, and exceed
      4 UT less Vsg(M5) at fast_hot, while any shift built from a device
      threshold is largest at slow_cold.
   2. Aux sources at an ideal VDD less a fixed number of UT, with M5 and M6
      at 40/10 um (Vsg above 4 UT at fast_hot): with 6.5 UT in ECG and 3 UT
      more in EMG, the tail held 4.1 to 7.0 UT and Vsd(M5) 4.7 UT or more at
      tt, fast_hot and fast_hot_low, but Vsd(M1) fell to 3.5 UT in ECG at
      fast_hot, and slow_cold gave no operating point.
   3. A tail headroom loop (a self-cascode reference 5.4 to 5.9 UT below VDD,
      a current comparator on the tail node and an NMOS follower driving the
      aux sources) held the tail at 5.7 to 6.3 UT at tt, fast_hot and
      fast_hot_low in both ranges. At slow_cold the window closes anyway:
      Vsd(M1) reaches 6.3 UT in ECG and 7.5 UT in EMG there against 3.1 to
      4.4 UT in ECG at 70 C, so X is pushed down until VG reaches 0.
      Resizing the followers from 45/1 to 5/5 and 100/0.5 um shifted Vsd(M1)
      at every corner alike and left the 3.8 to 4 UT spread between
      slow_cold and fast_hot, which comes from the NMOS follower's Vgs not
      tracking M1's Vsg over temperature and process. The loop also has a
      latched state with M3 off and the aux sources at their top, so it needs
      a start-up provision.

   The aux_diode, tail_headroom and vsd_m1 rows stay open. The next lever is
   the level shift of the cross-coupling: a shift that tracks a PMOS Vsg, or
   capacitive cross-coupling with a replica-biased gate, removes the 4 UT
   spread that closes the slow_cold window.

Servo in the first trial build
   The correction stage of the first trial build was a bulk-driven PMOS pair on
   SERVOP and SERVON (2/1 um, each in its own well, gates on VSS) with a 2 nA
   tail of two PBF units, whose drain currents go into NMOS diodes of
   0.5/8 um and are mirrored ten times (5/8 um, 10 fingers) into the aux
   diode nodes, with 2 nA of each aux sink (1/8 um, 2 fingers) left fixed.
   With the servo closed the channel settles at tt, fast_hot and
   fast_hot_low with OTAO within 0.06 mV of VREF and a servo drive of 7 mV
   or less (``ota_dc``). ``ac`` at tt gave 33.99 dB, f_L 0.28 Hz and f_H
   236 Hz in ECG, and in EMG a 33.3 dB midband with a 34.93 dB peak at
   0.5 Hz and f_H 1338 Hz, with CL at 28 units. The OTA loop's margin was
   96 degrees in ECG and 112 in EMG (``loop``). At fast_hot the band maximum
   reached 36 to 38 dB, with the measured edges pulled to 30 to 40 Hz,
   because the wells' 2.2 to 2.9 nS puts the input's own corner at 18 to
   23 Hz, above the servo's crossover. The noise at tt was 121 uVrms in ECG,
   77 uVrms of it from the correction stage, whose small mirror inputs are
   multiplied tenfold into the aux nodes, and 477 uVrms at fast_hot with
   209 uVrms from the servo (``noise``). The correction stage had to carry
   more area, and the servo had to cross at twice the input's corner at every
   corner.

Servo in the channel, as sized now
   Three changes took the servo loop's margin to 61 degrees or more at every
   corner (``loop_servo``): R_s shortened from 8 to 2.7 um, so that the loop
   crosses at about 1.1 Hz at tt and 28 to 43 Hz at 70 C, twice the input
   wells' corner or more; the servo amplifier's tail and output sources at
   three times their current, since its own bandwidth cost 17 degrees at the
   43 Hz crossover of fast_hot EMG; and the aux current at 6 nA with M5 and M6
   at 30 um. The correction stage now has a 16/4 um bulk-driven pair and
   1/16 um mirror units, five times into the aux nodes: the 2/32 um units
   that cut its noise further left the correction mirrors in triode at
   slow_cold EMG, where VG is about 10 mV, and the loop margin fell to
   54 degrees there. At tt ECG the noise fell from 108 to 70 uVrms
   (``noise``), with the followers back at 4 nA in ECG and 13 nA in EMG.
   The servo nulls OTAO to within 3.3 mV in the mismatch samples at tt
   (``servo``, row otao_vref), its integrator nodes leak at most 0.58 mV
   times R_s (slow_cold EMG), and its full swing corrects 23 to 35 mV
   referred to the input (``servo_range``), against the 40 mV row.

Servo full scale, attempts
   Full scale referred to the input, at the servo's full differential swing
   (``servo_range``, tt and slow_cold):

   1. The correction stage as sized above (16/4 um bulk-driven pair, tail of
      2 PBF units, mirrors five times): 33.9 mV at tt, 35.4 mV at slow_cold
      ECG and 23.2 mV at slow_cold EMG.
   2. Tail of 3 PBF units: 23.2 to 35.4 mV, the same at slow_cold EMG, and
      ``loop_servo`` found no operating point at slow_cold ECG. Reverted.
   3. Mirrors seven times instead of five: 34.0 mV at tt and 23.1 mV at
      slow_cold EMG, unchanged. Reverted.

   The figure does not follow the correction current, so the current is not
   what bounds it. The mirror outputs drain from the aux diodes' gates, which
   sit within a few UT of VSS at slow_cold EMG (VG about 10 mV), and the
   pulled side's mirror runs into triode before the pair is fully steered.
   More range needs the correction to act where there is headroom, for
   instance a PMOS-sourced correction into the aux diodes' sources, or aux
   diodes whose gates sit higher; both change the aux chain and stay open.

Upper edge with Cin at 20 pF
   With the 1 Mohm source on each input the edges at tt, for CL of 14, 20 and
   28 units, were 418, 315 and 236 Hz in ECG and 2009, 1655 and 1338 Hz in
   EMG (``ac``). The ECG time constant is about 89 us plus 20.9 us per unit
   and the EMG one 39 us plus 2.86 us per unit, so no CL meets both edges
   even at tt. The fixed parts are R Cin (20 us) and the output buffer
   (69 us in ECG, 7 us in EMG). Without the source resistance the EMG edge is
   1855 Hz and the ECG edge 244 Hz at CL of 28 units, so the source adds
   33 us in EMG and 22 us in ECG. A slower buffer in ECG alone adds to the
   ECG time constant without touching EMG, and is the lever being sized.

Upper edge, as sized now
   The output buffer's ECG tail is four PMOS of 2/1.75 um in series on PBR,
   0.29 nA at tt, beside a 2.5/2 um PMOS held off, which adds about 0.12 nA
   at ff and 70 C; its EMG tail is 18 nA (``loop_buffer``). The buffer's pole
   into the ADC's 2 pF adds to the ECG time constant alone. With CL at 16
   units the ECG edge is 288 Hz at tt, 274 Hz at slow_cold and 309 to 320 Hz
   at 70 C, and the EMG edge 4038 Hz at tt and 2432 Hz at fast_hot_low
   (``signoff run signoff/exg_channel.toml``, 2026-12-26, extracted core). At
   the crossings of ``signoff/exg_edges.toml`` the ECG edge runs from 157 Hz
   at ss, 0.7 V, 70 C with the high MIM corner to 386 Hz at ff, 0.7 V, 70 C
   with the low one, and the EMG edge is 2421 Hz or more except at ss and
   70 C, where the servo's high-pass peaks (``signoff run
   signoff/exg_edges.toml``, 2026-12-26).

ECG edge at the crossings, attempts
   The ECG edge is the OTA loop's pole in cascade with the output buffer's
   ECG pole, both weak-inversion transconductances over MIM capacitors. At
   the crossings of ``signoff/exg_edges.toml`` the drawing of 2026-12-25 put
   the ECG edge at 465 Hz at ff, 0.7 V, 0 C with the low MIM corner and at
   171 Hz at ss, 0.7 V, 70 C with the high one (``signoff run
   signoff/exg_edges.toml``), a spread of 2.72 against the row's 2.67. The
   MIM corners (1.22) and 1/UT over 0 C to 70 C (1.26) are the floor of that
   spread. Three things widened it:

   - The buffer's ECG tail was one 0.7/2 um PMOS mirrored from the 2/2 um
     PBR diode. A narrow device's threshold depends on its width, and
     differently at ss and ff: a 0.35 um tail carried 0.144 nA at ss, 0 C
     and 0.340 nA at ff, 0 C, 2.4 times, where the PBR unit moves 1.25 times.
   - The 8/2 um off PMOS beside that tail doubled it at ff and 70 C (0.845
     against 0.41 nA), which put the edge at 436 to 452 Hz there with the
     low MIM corner.
   - At ss and 70 C the servo's high-pass peaks near 15 Hz, 1.4 dB above the
     flat band in ECG at 0.55 V. The edge taken 3 dB below that peak lies
     where the response is 1.6 dB below its flat part, at 177 Hz, against
     206 Hz 3 dB below the 40 Hz gain. The peak is the servo's and is left
     as it is here.

   Each attempt was run with ``ac`` through ``signoff sim`` on scratch copies
   of the channel, at the crossings and the four corners:

   1. Eight more CL units switched to VSS in ECG alone, with the buffer's
      tail four times wider so that its pole leaves the ECG edge: 407 Hz at
      ff, 0.7 V, 0 C against 156 Hz at ss, 0.55 V, 70 C, the same spread,
      because the OTA's own edge spreads as much. The lv switch also leaked
      enough at ff and 70 C to take the EMG edge to 2213 Hz. Not kept.
   2. The single tail device narrower, 0.5 and 0.6 um: the spread grew, to
      433 against 162 Hz at 0.5 um, through the width dependence above. Not
      kept.
   3. The bias currents held at their tt value by scaling IBIAS at each
      corner, to see what exact mirrors would give: 430 against 182 Hz. The
      unit currents run from 0.87 nA at slow_cold to 1.40 nA at fast_hot
      (``bias``). At ff and 70 C the NBF diode of ``bias_gen`` sits at 12 mV,
      in triode, and a lv NMOS of L = 8 um in weak inversion carries 17% more
      at 450 mV of drain voltage than at 150 mV (11% at 32 um), while the
      reference and its copies sit at drain voltages that move apart over
      the corners (0.44 against 0.14 V at slow_cold, 0.14 against 0.49 V at
      fast_hot). Matching them needs more than 0.55 V leaves. Not built.
   4. A share of the buffer's tail from junction leakage, which rises
      steeply with temperature and would lift the edge at ss and 70 C alone:
      the diffusions of a 100/0.13 um PMOS with source and drain joined leak
      52 pA at ss and 119 pA at ff at 70 C, and the kit's dpantenna diode
      only femtoamperes, so no such current is flat over process. Not built.

   Taken: the ECG tail is four PMOS of the PBR diode's 2 um width in series,
   whose current follows the PBR unit, the off PMOS is 2.5/2 um instead of
   8/2 um, and the mirror loads M3 and M4 are 0.45/32 um instead of
   0.3/16 um. At 0.3/32 um the loads cut their off current at ff and 70 C
   from 0.51 to 0.31 nA, but raised the diode so far that ``followers`` gave
   3.3% in EMG at sf and 70 C (``make crossings``); 0.45/32 um leaks 0.33 nA
   and gives 1.4% there. The lower ECG edge at 70 C narrows the band between
   the servo's high-pass and the upper edge, and the buffer keeps a little
   less gain there (0.960 against 0.971 at fast_hot, ``loop_buffer``), so the
   ECG band maximum at 70 C fell from 32.51 to 32.38 dB at fast_hot and from
   32.25 to 32.11 dB at fast_hot_low. The figures are in the section above.

Binding rows at 70 C, attempts
   The gain and function rows miss only at fast_hot and fast_hot_low, and
   only through the high-pass that the servo puts at 22 to 37 Hz there.

   1. First trial build (wells of 350 um, servo crossing at 11 to 15 Hz at
      70 C with 43 to 48 degrees): the servo loop peaked and the band maximum
      reached 36 to 38 dB, with the measured edges pulled to 30 to 40 Hz.
   2. Wells of 190 um, a servo three times faster with three times the
      amplifier current (61 degrees or more everywhere): no peak, but the
      band maximum in ECG is 32.0 to 32.3 dB and the 40 Hz transient gain
      31.3 to 31.6 dB at 70 C (``signoff run``).
   3. M3 and M4 at 40 um, which cut the well conductance at fast_hot from
      1.54 to 1.13 nS in ECG: the high-pass stayed at 24 to 39 Hz and the
      ECG band maximum at 32.0 to 32.3 dB, because the servo cannot be slowed
      at 70 C alone. Its speed is set by slow_cold EMG, where it crosses only
      1.7 times above the wells' corner, and R_s and the wells' conductance
      move almost alike from 0 C to 70 C. The wells went back to 60 um.

   On this analysis the 70 C rows need the input wells' conductance near
   0.6 nS, which needs about 40 um of low diffusion per well (input wells,
   above), or a servo whose speed rises faster with temperature than the
   wells' leakage.

Noise row, attempts
   ECG noise at tt, with ``noise``:

   1. First cut: 58.1 uVrms, flicker 49.5 of it.
   2. First trial build with the servo: 121 uVrms, 77 of it from the
      correction stage's small mirrors multiplied tenfold into the aux nodes.
   3. Correction mirrors of 1/16 um units, five times, a 16/4 um pair, and
      the followers back at 4 nA: 69.8 uVrms, the pair 32, the servo 37, the
      aux 30, the correction 27 and the followers 25 uVrms. Longer mirror
      units of 2/32 um cut the correction to 22 uVrms but left the mirrors in
      triode at slow_cold EMG, where the servo loop's margin fell to
      54 degrees.

   The servo's own amplifier is the largest single part now, and it falls
   only with current, which the 1 nA servo budget bounds. A ``noise`` run at
   tt in ECG on the schematic core, with its hints renamed to the
   schematic's nets (2026-12-25), gave 70.9 uVrms: the servo 37.6, the pair
   32.7, the aux 30.3, the correction 27.2, the followers 25.1 and the output
   stage 15.6 uVrms, or flicker 53.0, servo 37.6, thermal 27.2 and junction
   7.8 uVrms by kind. Of the servo's part, the amplifier's input pair gives
   17.2 uVrms per device, its diode loads 13.8 and its cross-coupled loads
   9.8 each, nearly all channel thermal noise, and the output sources 7.2
   each. R_s gives 4.9 uVrms per device, near the plan's estimate for R_s
   alone. Of the 27.2 uVrms of thermal noise outside the servo, the
   correction stage's pair gives 11.2 and its mirror diodes 7.9 uVrms per
   device. The largest flicker sources are the aux diodes M5B and M6B
   (18.5 uVrms each), M1 and M2 (15.8), M3 and M4 (14.2), the followers'
   NBF sinks (11.5), the output mirror MP1 and MP2 (9.6) and the correction
   mirror diodes (9.4).

   At 70 C the noise is 725 to 756 uVrms, junction shot noise and flicker
   referred to the input through the 23 Hz high-pass.

Noise row at tt, analysis
   An estimate from that split, with flicker taken to fall as 1/sqrt(WL) at
   fixed current, bounds what sizing alone can give. Sixteen times the area
   on every device outside the input wells cuts their flicker from 34.2 to
   about 8.5 uVrms. Four times the length of M1 to M6, at the widths that
   the well budget allows, cuts the wells' flicker from 41.0 to about
   20.5 uVrms, but raises the Vsg of M1 and M3, which the slow_cold window,
   already missed, cannot absorb (aux chain, attempts). The servo (37.6 uVrms) and the correction stage's
   thermal noise (19.4) fall only with current, which the servo's 1 nA and
   the channel's 60 nW bound. With the servo, thermal and junction noise as
   measured, the sum is about 52 uVrms, more than twice the 20 uVrms limit,
   so the noise row at tt needs a change of architecture (a servo and
   correction path with less noise gain into the aux nodes, or chopping),
   not sizing. The estimate was not simulated.

Operating point without hints, attempts
   With hints on every main node, typed out from the end of a settled
   power-up transient at tt, Newton alone (no settling transient) found the
   operating point of the first trial build at tt, fast_hot and fast_hot_low in
   both ranges. Without hints, or at slow_cold with any start, it did not:

   1. Options: gmin of 1e-12, 1e-13 and 1e-20, reltol of 1e-3, vntol of
      1e-4 and 1e-9, abstol from 1e-15 to 1e-12, itl1 of 10000, pivtol and
      pivrel, and fixed gmin and source ladders of 100 and 200 steps. None
      made every case converge, and reltol of 1e-3 was the only one that
      helped at all.
   2. Hints on the nodes with a second solution only (the tail node, X, the
      wells and OTAO, alone and together): most cases still failed.
   3. Hints from the settled slow_cold solution itself at slow_cold: Newton
      and gmin stepping failed from the solution, and the settling
      transient failed with "timestep too small", while a power-up transient
      with a 1 ms supply ramp settled there in 100 s of simulated time in
      3 s of CPU.

   The operating point by Newton at every corner and sample stays open until
   the aux chain holds its levels at slow_cold, where VG near 0 leaves the
   aux sinks in deep triode.

Operating point, as found now
   The attempts above show two separate causes. At slow_cold the servo's
   integrator nodes and the input wells carry femtosiemens, and the solver's
   own noise keeps Newton from meeting reltol = 1e-4 even when it starts at
   the solution: with reltol at 1e-3, vntol at 100 uV and gmin at 1e-20,
   Newton converges there from the settled solution. And tt levels are too
   far from slow_cold's (VG 10 to 20 mV against 160 mV) for Newton to find it
   from them, while from the slow_cold levels it finds tt, fast_hot and
   fast_hot_low as well. The hints are therefore typed out from the end of a
   100 s power-up transient at slow_cold, and every channel bench takes those
   tolerances for its operating point and runs Newton with gmin and source
   stepping but no settling transient. Every corner and range converges so,
   and so do the mismatch samples at tt. Of five tran mismatch samples at
   slow_cold ECG one found no point. A hint still sits on every main node;
   pruning them one at a time still left 26 nodes that some corner needed,
   so the rule of a hint only where a second solution exists is not met.

Operating point on the drawn core, attempts
   Run on the ``ac`` deck of the extracted channel at its four corners in
   both ranges, with the deck's tolerances and the hint file replaced, each
   case on its own ngspice process (2026-12-25):

   4. No hints at all. With the deck's gmin of 1e-20 and the sparse solver,
      gmin stepping ends in NaN on every node, which KLU or a gmin of 1e-12
      or 1e-15 avoid. With gmin at 1e-15 only fast_hot in EMG found both of
      the deck's operating points. tt in ECG converged in some runs and
      failed in others (the first ``op`` by source stepping, then the one
      that ``ac`` runs failed), and slow_cold failed with every option tried:
      KLU, gmin of 1e-12 to 1e-20, 200 gmin and source steps, itl1 of 5000
      without the first plain iteration, abstol of 1e-12, vntol of 1 uV and
      a 1 s transient op.
   5. Hints only on the latch (X and Y of both sides) and on the nodes that
      see only gates, MIM plates, reverse junctions and pseudo-resistors (AP,
      AN, the pseudo-resistors' middle nodes, the servo's XP, XN, RMP, RMN,
      CMN, CMR and RA to RD, and SERVOP and SERVON), 20 nodes against 73:
      with gmin at 1e-15, tt, fast_hot and fast_hot_low converge in both
      ranges, and slow_cold in neither (also with itl1 of 20000, with KLU,
      or with 1000 gmin and source steps; reltol of 1e-2 converged in EMG
      only). At slow_cold the set converges in
      both ranges once the bias generator's nodes and either the OTA's or
      both buffers' are added, but the sets between those converge in one
      range and not the other (the bias nodes with VREF alone, or with the
      reference buffer's nodes), so no smaller set can be trusted over the
      mismatch samples.
   6. A DC sweep of the temperature from 70 C down to 0 C, from the 20 hints
      of attempt 5, converges at slow_cold in both ranges, each step by
      Newton from the last. ngspice starts the next analysis's own operating
      point afresh, and an ``op`` after the sweep failed as before. A deck
      could carry the sweep's end into the values of its hints through
      alterparam and reset, which keep a sample's mismatch under signoff;
      that was not tried.

   The converged points at slow_cold differ between runs by up to 60 mV on
   SERVOP and 7 mV on AP, with OTAO within 0.2 mV of VREF in every
   one: the servo's common-mode sensing nodes and the input wells sit behind
   conductances of femtosiemens at 0 C, so that many levels meet the
   solver's tolerances. In the solver's sense these nodes have a continuum
   of solutions. Whether the figures depend on which one is found was not
   run. The hint on every main node stays, and the row stays listed.

Pseudo-resistor bench at slow_cold
   ``pseudo_res`` found its first operating point at slow_cold only by
   ngspice's transient fallback, which signoff notes, and its figures there
   came from the solver's junction shunt: with gmin at 1e-15 S it printed
   296 Tohm, and 298 Tohm again with a hint on the middle node, while gmin at
   1e-18 or 1e-20 gives 1472 Tohm; the resistance at 50 mV was -488 Tohm.
   The bench now takes gmin at 1e-20, abstol at 1e-18 (50 mV across the
   element drives about 0.03 fA at 0 C), KLU, whose Newton converges where
   the sparse solver's stalls, and a hint at half supply on the middle node,
   without which the -50 mV step at tt fell back to the transient as well.
   Every corner now converges by Newton, with true gmin stepping for that
   step at tt: 1451 Tohm at slow_cold (1213 Tohm at 50 mV), 157 Tohm at tt
   and 3.30 Tohm at fast_hot and fast_hot_low, the last three as before
   (``signoff sim signoff/exg_channel.toml pseudo_res``, 2026-12-25).

``make powerup CORNERS=slow_cold`` and ``make powerup CORNERS=fast_hot``
gave the figures below. At fast_hot the run that starts in ECG stopped with
"timestep too small" on the RANGE node at the 20 s step, so it has no figures.
After the step to ECG at fast_hot, OTAO sits 67 mV from VREF, from the
junction current through the lv pseudo-resistor.

.. list-table::
   :header-rows: 1

   * - Corner, start
     - OTAO after the VDD ramp
     - OTAO after RANGE flips
     - OTAO less VREF before and after the flip
   * - slow_cold, ECG
     - 9.72 s
     - 17.37 s
     - 5.0 mV, 9.5 mV
   * - slow_cold, EMG
     - 17.65 s
     - 6.07 s
     - 6.9 mV, 8.9 mV
   * - fast_hot, ECG
     - failed
     - failed
     -
   * - fast_hot, EMG
     - 0.024 s
     - 0.088 s
     - 1.3 mV, 67.0 mV


With the servo in the channel, ``make powerup`` gave the figures below. OTAO
sits within 0.6 mV of VREF before and after every step. At slow_cold in EMG,
and after either RANGE step there, OTAO takes 12 to 15 s, because the servo
crosses at 9 to 30 mHz at 0 C.

.. list-table::
   :header-rows: 1

   * - Corner, start
     - OTAO after the VDD ramp
     - OTAO after RANGE flips
   * - tt, ECG
     - 0.22 s
     - 0.20 s
   * - tt, EMG
     - 1 ms
     - 0.19 s
   * - slow_cold, ECG
     - 0.99 s
     - 14.3 s
   * - slow_cold, EMG
     - 15.0 s
     - 11.8 s
   * - fast_hot, ECG
     - 0.04 s
     - 0.03 s
   * - fast_hot, EMG
     - 0.02 s
     - 0.01 s

``make crossings BENCHES="ota_dc servo followers"`` with the servo in the
channel found the operating point at all eight crossings in both ranges, the
two that failed for the first cut included. OTAO stays within 0.3 mV of VREF,
the servo's integrator leakage within 0.6 mV times R_s and both followers'
gain within 1.9%. What misses its row there: Vsd(M1) at 2.43 UT (sf_hot ECG),
3.26 to 3.88 UT at slow_hot_high, sf_cold, sf_hot EMG and
fast_hot_low_swapped in ECG; the tail at 2.68 UT (fs_cold EMG), 2.99 UT
(fs_hot EMG) and 3.56 UT (slow_cold_swapped EMG); Vsd(M5) at 1.73 to 1.98 UT
in ECG at sf_hot and fast_hot_low_swapped; X below its window in EMG at
fast_cold_low, sf_cold, fs_cold, fs_hot and slow_cold_swapped and in ECG at
fs_cold and slow_cold_swapped; and the well's forward bias above 3 UT at most
crossings. ``tran`` at the crossings is in the section on the drawn core.

Drawn core
----------

``layout/exg_core.tcl`` draws ``exg_core`` in Magic with the kit's device
generators (``make layout``). The devices stand in five rows, three of NMOS
and two of PMOS wells, each with a tap strip along its bottom and a routing
channel above it: every terminal rises on Metal4 to its net's Metal3 track,
and a net that meets more than one channel runs on a Metal5 spine at the
right. The cap_cmim units form one array of 24 by 12 above the OTA: a ring of
68 dummies, both plates on VSS, around 22 columns of ten. Cin+ and Cin- take
ten columns each, mirrored about the middle so that both centroids fall
there, and the two middle columns hold CL under Cf+ and Cf-. The AP and AN
wells are each drawn in two halves, cross-coupled over two rows, and the
pseudo-resistors sit in their own wells beside the input wells. A device that
the schematic draws with many fingers keeps its finger size and total width
over several instances (MF1 and MF2 as four of six fingers, M1 to M6 as two
halves).

``signoff run signoff/exg_core.toml``: no DRC error in the kit's deck, LVS
matching uniquely (262 devices and 16 ports), the planted fault caught by
LVS, and a bounding box of 136,740 um2, against the stretch row's 80,000 um2.
The array takes about 62,000 um2 of it; the OTA's rows are 150 to 310 um long
under it and the tracks run on to spines beyond the array, so about a third
of the box is empty. The project's own script (``scripts/kit_rules.py``,
the ``kit_rules`` bench, below) finds no N+ area outside a well beyond
20 um of a substrate tie and no space under the wide-line rules.

Magic extracts no n-well to substrate junction, so the input wells'
junctions left ``epfp_ota`` for ``spice/exg_wells.spice``, beside the core in
``exg_channel`` and in the block benches ``ota_dc`` and ``servo``, sized to
the drawn halves (18.3 by 12.6 um and 20.4 by 12.6 um per input, printed by
the script). The estimated wire loads left ``epfp_ota`` and ``pseudo_res``.

First failures of the extracted core:

- The extracted core is flat, so its nets are ``xota_x1`` where the
  schematic has ``xota.x1``: every hint on a core node named a node that no
  longer existed, and ngspice stopped on the ``.nodeset`` line. The hint
  tables now name the extracted nets.
- The noise bench's split by device group found the extracted devices
  (``xcore.x0`` onwards) in no group and failed. The extracted core is now
  one group, ``core``; the split by device group comes from the schematic.
- ``core_gm``, the core alone with its inputs, output and servo drive held,
  found no operating point at slow_cold. With both ends of each
  pseudo-resistor at VREF, their middle nodes carry femtosiemens that Newton
  cannot hold, and even hints at the converged levels failed; with the
  inputs 5 mV above VREF, where the wells' leakage holds them in the channel,
  Newton still found the point only from some hints, and a new drawing moved
  which. With the middle nodes hinted halfway between their ends it finds
  the point at every corner, from the main OTA hints. In kind analog every
  cell of a bench needs a layout, so ``core_gm`` sets the bias lines by
  diode-connected units of bias_gen's sizes fed 1 nA each, as bias_gen does
  from the 5 nA reference.

Figures at tt, extracted core against schematic (``signoff run
signoff/exg_channel.toml``; the schematic figures are those of the run before
the layout, named in the sections above): band maximum 33.36 and 33.45 dB
(33.30, 33.36 dB); f_H 335 Hz in ECG (343 Hz) and 4041 Hz in EMG (3012 Hz);
noise 71.6 uVrms in ECG (69.8 uVrms); OTA loop margin 93 and 95 degrees (97,
124); servo loop margin 82 and 81 degrees (82, 80); power 51.8 and 343.8 nW
(51.6, 341.7 nW); 40 Hz transient gain 33.26 and 33.40 dB (33.20, 33.31 dB).
Over the four corners the extracted core keeps every row that the schematic
met: the ECG edge 304 to 379 Hz, the EMG edge 2434 Hz or more, and the servo's
margin 63 degrees or more. The core alone has an open-loop Gm of 376 to
542 nS in ECG and 4485 to 5524 nS in EMG (``core_gm``).

Routing of the inputs, attempts
   ``make powerup`` on the first drawing settled OTAO within 1 mV of VREF in
   1.15 s after VDD ramps up and 1.50 s after the RANGE step at tt in ECG,
   against 0.20 s and 0.18 s for the schematic run the same way. Deleting the
   extracted couplings to AP and AN from the netlist, by hand, brought back
   0.19 s; deleting the others left 1.1 s. The inputs saw unequal
   neighbours: AN beside INP's track (48 fF against 10 fF for AP and INN),
   AP beside S6 (92 fF against 45 fF for AN and S5), AN beside VREF (60 fF
   against 5 fF) and 272 fF to VSS against 225 fF. The difference is a
   differential step on the inputs at power-up, which only the servo removes.

   1. First drawing, tracks 0.6 um apart in the order the nets are met:
      1.15 s and 1.50 s, as above; every row that the schematic met still
      met (``signoff run``).
   2. Tracks in mirrored order, each net of one half of the circuit at the
      mirrored place of its partner, 0.6 um apart: 0.25 s and 0.24 s, but the
      mirrored order put F1 beside VG1 and X1 beside Y2 for up to 300 um
      (95 to 100 fF each, a terminal beside the gate of its own device), and the OTA loop's
      margin fell to 47 degrees at tt in EMG, the ECG edge to 402 Hz at
      fast_hot and the 40 Hz gain to 32.46 dB at tt (``signoff run``).
   3. Mirrored order, 1.2 um apart: margins of 93 and 98 degrees and
      0.20 s and 0.22 s, but AN's track beside FB's and OTAO's added 12 fF to
      Cf- and the 40 Hz gain fell to 32.97 dB at tt in ECG
      (``signoff sim ... tran``).
   4. As 3, with AP and AN on the outer tracks of every channel and an empty
      track beside each: 0.23 s and 0.19 s at tt in ECG, and the figures
      above. This is the drawing now; the taller channels took the box from
      115,967 to 136,740 um2.

``make powerup`` on the drawn core runs every case twice, with gear and
with trap integration, because each method stops at one RANGE step that the
other passes: gear at fast_hot after the step from ECG, trap at slow_cold
after the same step ("timestep too small" at t = 20 s, named on the
substrate junction of an AP well half, ``xwells.xdwpa``). At fast_hot the
failure comes while RANGE itself is between 0.14 and 0.25 V, before ECG or
EMG has moved.
On a copy of the fast_hot run, none of these let gear through the step: a
1 us, 1 ms or 10 ms edge, the step at 20.5 s, a 1 ms largest step, reltol of
1e-3, itl4 of 100, chgtol of 1e-18, maxord of 2, trtol of 1, IBIAS's line at
10 pF, the core's extracted couplings deleted, or the EMG switches' source
and drain swapped. With every isolbox replaced by a plain capacitor the
trouble moved to the IBIAS node. The schematic core passes the same step
with gear. The target fails only when a case finishes with neither method.
OTAO settles within 1 mV of VREF as below (``make powerup``, 2026-12-25);
where both methods finished, they agree within 1 ms at tt and fast_hot and
within 0.08 s (0.6%) at slow_cold in EMG.

.. list-table::
   :header-rows: 1

   * - Corner, start
     - after the VDD ramp
     - after RANGE flips
     - method
   * - tt, ECG
     - 0.23 s
     - 0.19 s
     - both
   * - tt, EMG
     - 0.09 s
     - 0.16 s
     - both
   * - slow_cold, ECG
     - 2.7 s
     - 13.9 s
     - gear
   * - slow_cold, EMG
     - 12.8 s
     - 10.7 s
     - both
   * - fast_hot, ECG
     - 0.04 s
     - 0.03 s
     - trap
   * - fast_hot, EMG
     - 0.02 s
     - 0.01 s
     - both

``make crossings BENCHES="tran servo ota_dc"`` with the drawn core: ``tran``
runs on the extracted core at all eight crossings in both ranges. The 40 Hz
gain is 33.07 to 34.47 dB at six of them; it is 32.98 dB at fast_cold_low in
ECG, and 30.84 dB (ECG) and 30.54 dB (EMG) at fast_hot_low_swapped, where the
input wells' leakage at 70 C puts the servo's high-pass near the signal, as
at fast_hot_low. ``servo`` holds OTAO within 0.14 mV of VREF everywhere, the
integrator's leakage within 0.71 mV times R_s. ``ota_dc`` (schematic OTA)
gives what the section on corner crossings lists: Vsd(M1) 2.44 UT at sf_hot
in ECG, the tail 2.68 UT at fs_cold in EMG, Vsd(M5) 1.73 to 1.98 UT in ECG at
sf_hot and fast_hot_low_swapped, X below its window at seven crossings and
the wells' forward bias above 3 UT at most.

``make crossings BENCHES="ac followers tran"`` after the buffer's ECG tail
was rebuilt (ECG edge at the crossings, above) left ``tran`` within 0.05 dB
of the figures above: 32.96 dB at fast_cold_low in ECG, 30.79 and 30.54 dB
at fast_hot_low_swapped. Both followers hold their gain within 1.9% at every
crossing. ``ac`` gives an ECG edge of 219 to 372 Hz and an EMG edge of
2193 Hz or more, except at slow_hot_high. There, at ss, 0.7 V and 70 C, the
servo's high-pass peaks, the band maximum is 35.2 dB in ECG and 36.0 dB in
EMG, the ECG edge 171 Hz and the EMG edge taken 3 dB below that maximum
1401 Hz. The same peak sets the EMG misses of ``signoff/exg_edges.toml`` at
ss and 70 C.


Planted circuit faults
----------------------

Two slips a designer could make are planted by ``signoff run`` in a copy of
the project, each a patch in ``tests/faults/``. Both were found by
``signoff run signoff/exg_channel.toml`` on 2026-12-26, on the extracted core.

``aux_outputs_crossed.patch`` crosses the aux amplifier's outputs to the wrong
input gates (VG1 to M4, VG2 to M3) in the schematic of ``epfp_ota`` and, as a
layout drawn from that schematic would, in ``layout/exg_core.tcl``, so that
LVS still matches. The plan expected Gm to fall to about n/(n-1) gmb and
fh_ecg to fail at every corner. Measured on the patched copy, the core's Gm
falls only to 248 nS from 542 nS in ECG and to 2595 nS from 5524 nS in EMG
(``signoff sim signoff/exg_core.toml core_gm --corner tt``), because the aux
loop still follows the input through the cross-coupled followers. The fault
is caught by fh_emg, which falls to 1352 Hz at tt (2026 to 2115 Hz at the
other corners). With the output buffer's ECG tail rebuilt (ECG edge at the
crossings, attempts) the ECG edge stays inside its row under the fault: the
first sizing of that tail (four 2/2 um devices, 0.3/16 um loads, an 8/2 um
off PMOS) gave 187 Hz at tt and 340 Hz at fast_hot, where the drawing of
2026-12-25 gave 422 Hz at fast_hot, and the midband gain fell to 32.16 dB at
tt in ECG. The gain row cannot catch it, because that row already misses at
70 C.

``emg_step_four_units.patch`` builds the EMG step of ``bias_gen`` with four
extra mirror units instead of nine, so the range lines step by 5.03 instead
of ten (``bias`` bench at tt on the patched copy). It is caught by fh_emg,
which falls to 2140 Hz at tt and to 1392 Hz at fast_hot_low, and by
model_edge_emg, the model's own EMG edge, 1996 Hz at tt and 1477 Hz at
fast_hot_low.

Kit rules on the drawn core
---------------------------

``scripts/kit_rules.py`` measures two of the kit's rules on the GDS that
``make layout`` writes, apart from the kit's own deck, and is the command of
the ``kit_rules`` bench in ``signoff/exg_core.toml``. For LU.b it prints the
largest distance from any N+ area outside a well to its nearest substrate tie,
found by growing the ties by a disc inscribed in a 64-gon until every N+ area
is covered, to 0.05 um. Because a tie guards against latch-up only on ground,
the script also reads the extracted netlist that signoff made from the same
layout and counts the NMOS devices whose bulk is not VSS. For the wide-line
rules it counts the facing edges closer than each rule over its parallel run.
On the drawn core (``signoff sim signoff/exg_core.toml kit_rules``,
2026-12-25): 16.2 um to the farthest tie, no NMOS off ground among 86, and
no space under any wide-line rule.

Noise band
----------

ngspice ends a logarithmic noise sweep on its last grid point below the stop
frequency, and its inoise_total refers each interval to the input through the
gain at the interval's upper end. Where the gain falls steeply, below the
servo's high-pass at 70 C, that total reads low: on 21 points a decade it gave
749 uVrms at fast_hot on the channel of 2026-12-25, where the same spectrum
integrates to 838 uVrms. The
``noise`` bench therefore sweeps 100 points a decade up to one grid step past
the band's top and sums the input-referred density by trapezoids, the last cut
at 150 Hz in ECG and 2 kHz in EMG. On 200 points a decade the sum moves by
0.04% (818.9 against 819.2 uVrms at fast_hot in ECG, ``signoff sim`` of
``noise`` and of the same deck at 200 points, 2026-12-26, extracted core).

Real-number model
-----------------

``model/exg_channel.sv`` is the channel as a real-number SystemVerilog model,
and ``scripts/model_params.py`` measures its parameters from block benches at
the corner. The ``model`` bench (``scripts/model_fh.py``) runs both at each
corner, measures the model's upper edge from sine amplitudes in Icarus, runs
the ``ac`` deck on the extracted channel at the same corner and prints the
error. The locked row asks for 15% or less in both ranges. The figures below
come from ``signoff sim signoff/exg_channel.toml model --corner C --samples 0
--at range=0,1`` on 2026-12-25, the model against the extracted core.

First cut, as the plan has it: Gm of the core alone with its bias lines fed
1 nA units and its inputs 5 mV above VREF, CL read at 100 Hz in ECG, and the
three upper time constants R_EL CIN, tau_c = CL (CIN + CF + CP) / (GM CF) and
tau_buf as a cascade. Errors: tt 8.8% ECG and 2.4% EMG, slow_cold 21.0% and
38.1%, fast_hot 23.7% and 23.8%, fast_hot_low 22.0% and 27.4%. The plan's
single pole at the sum of the time constants is worse still: 275 Hz ECG and
2830 Hz EMG at tt, against 335 and 4041 Hz on the extracted channel.

Attempt 1, the core at the channel's own operating point. At slow_cold the
input wells' leakage lifts AP and AN 22 mV (ECG) and 87 mV (EMG) above VREF,
and Gm of the bulk-driven inputs follows their level. The core's Gm is now
measured with every port of the core held at its level in the channel's own
operating point (bias lines, inputs, OTAO, servo drive), read from the ``ac``
deck's op, and the Newton start is the channel's own solution. slow_cold
went to 11.7% ECG and 20.9% EMG.

Attempt 2, CF's own load on OTAO. The plan's tau_c leaves out CF, which
loads OTAO in series with CIN + CP. With it, tau_c = (CL C_T + CF (CIN + CP))
/ (GM CF), where C_T = CIN + CF + CP: tt 2.5% and 9.8%, slow_cold 4.1% and
11.1%.

Attempt 3, the core's own poles and CL near each edge. Written out, the
core's nodal equations with R_EL on each input give the denominator
1 + s (tau_in + tau_c) + s^2 tau_in tau_x, with tau_x = (CL (CF + CP) + CF CP)
/ (GM CF), for either input. Its first coefficient is the plan's sum, but its
two poles lie far apart (near 330 Hz and 100 kHz in ECG), so the sum is not
the edge. The model now realises those two poles and the buffer's. CL is read
at 300 Hz in ECG and 3 kHz in EMG, because the OTA's own output admittance
takes about 1.1 pF off OTAO in EMG (2.21 pF against 3.36 pF at tt). Errors:

.. list-table::
   :header-rows: 1

   * - Corner
     - ECG model
     - ECG transistors
     - ECG error
     - EMG model
     - EMG transistors
     - EMG error
   * - tt
     - 333 Hz
     - 335 Hz
     - 0.7%
     - 3595 Hz
     - 4041 Hz
     - 11.1%
   * - slow_cold
     - 308 Hz
     - 304 Hz
     - 1.3%
     - 2883 Hz
     - 2993 Hz
     - 3.7%
   * - fast_hot
     - 342 Hz
     - 379 Hz
     - 9.8%
     - 3373 Hz
     - 2574 Hz
     - 31.0%
   * - fast_hot_low
     - 326 Hz
     - 366 Hz
     - 11.1%
     - 3179 Hz
     - 2434 Hz
     - 30.6%

After attempt 3 the row was still missed in EMG at 70 C. There the extracted
channel's response rises to 34.17 dB at 316 Hz, 0.6 dB above CIN/CF, and falls
by 1.6 dB by 1 kHz with little phase, so its edge, taken 3 dB below that peak,
falls at 2434 Hz at fast_hot_low. Runs of the ``ac`` deck on that corner, each
changed in one place: with 1 uF from VREF to ground the edge stays at
2453 Hz, so VREF's own impedance is not the cause. With 1 uF from SERVOP and
SERVON to ground, which holds the servo's drive at AC, the band is flat at
32.88 dB and the edge is 3574 Hz. The peak is therefore the servo loop's. On
the core at the channel's levels, Gm and the capacitance at OTAO are flat to
4 kHz, and the servo drive's gain to the input is flat to 1 kHz. The servo
block's own transfer from OTAO to its drive is an integrator up to about
50 Hz at 70 C, but its phase then falls by a further 180 degrees, through
-90 degrees near 400 Hz with a Q near 1: R_s is 60 Gohm there, and the
charge of its own gates and well makes a pole pair with it.

Attempt 4, the servo's pole pair and its sensing point. The parameter script
measures the servo block's transfer to 100 kHz and gives the model the
frequency where its phase is 90 degrees below an integrator's (F_SERVO) and
the gain there against an integrator's (Q_SERVO). At 27 C and below the pair
lies under the drive's own capacitive feedthrough, which holds the phase up,
and the script puts it at 100 kHz with a Q of 0.5. The servo's gain K_S is
taken in each range. The model's servo now senses OTAO, as the circuit's does,
and not OUT, because in ECG the buffer's own pole near 650 Hz would otherwise
add its phase to the servo loop. Errors:

.. list-table::
   :header-rows: 1

   * - Corner
     - ECG model
     - ECG transistors
     - ECG error
     - EMG model
     - EMG transistors
     - EMG error
   * - tt
     - 333 Hz
     - 335 Hz
     - 0.5%
     - 3595 Hz
     - 4041 Hz
     - 11.1%
   * - slow_cold
     - 308 Hz
     - 304 Hz
     - 1.3%
     - 2883 Hz
     - 2993 Hz
     - 3.7%
   * - fast_hot
     - 349 Hz
     - 379 Hz
     - 8.1%
     - 2714 Hz
     - 2574 Hz
     - 5.5%
   * - fast_hot_low
     - 330 Hz
     - 366 Hz
     - 9.8%
     - 2543 Hz
     - 2434 Hz
     - 4.5%

The row model_fh is met at every corner in both ranges. The largest error,
11.1% at tt in EMG, has the model slower than the transistors.

Under the planted four-unit EMG step the model's EMG edge moves with the
transistors' (``signoff sim`` in a patched copy, after attempt 4): tt
1999 Hz, slow_cold 1682 Hz, fast_hot 1594 Hz and fast_hot_low 1480 Hz,
against 2143, 1690, 1496 and 1394 Hz on the extracted channel. The row model_edge_emg (the model's
EMG edge at 2000 Hz or more) catches it.

The parameter script's fixture for the core did not find an operating point
at slow_cold in EMG in the patched copy, even from the channel's own solution,
until Newton was given 5,000 iterations. A "singular matrix" warning that
gmin stepping gets past no longer fails a run there.
