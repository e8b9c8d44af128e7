LAIMER-EXG biopotential front-end channel
=========================================

LAIMER-EXG is one analog front-end channel for ECG and EMG electrodes, on IHP
SG13G2 at 0.6 V. A capacitive-feedback amplifier with a closed-loop gain of
Cin/Cf = 50 (34 dB) is built around a bulk-driven enhanced positive-feedback
(EPFP) OTA. A load capacitor on the OTA output sets the upper band edge, and
the RANGE pin steps the OTA current by ten to move that edge from the ECG band
to the EMG band. A DC servo integrates the OTA output against VREF and sets
the lower band edge. An output buffer drives the ADC's sampling capacitor, a
reference buffer holds the inputs' common mode at mid-supply, and a bias
generator mirrors every current from the reference current at IBIAS.

The core (``exg_core``: the OTA, both pseudo-resistors and the capacitor
array) is drawn in Magic, and the channel's benches simulate its extracted
layout. The other blocks are simulated as schematics.

Block diagram
-------------

::

    INP --[Cin 20 pF]--+-- AP --|+ \
                       |        |   EPFP OTA >-- OTAO --+-- out_buf --[rppd]-- OUT  (2 pF ADC load)
    VREF --[pseudo_res]+        |-  / ^            |    |
    INN --[Cin 20 pF]--+-- AN --+     |           CL   FB
                       +--[Cf 400 fF]-- FB         |    +-- dc_servo (OTAO against VREF)
                       +--[pseudo_res]-- FB       VSS        |
                             SERVOP, SERVON <----------------+
    IBIAS, RANGE --> bias_gen --> currents of epfp_ota, dc_servo, out_buf, vref_buf
    VDD/VSS divider --> vref_buf --> VREF

Functional description
----------------------

Signal path
   Each electrode input is coupled to the OTA through Cin, 100 units of the
   200 fF cap_cmim. Cf, two units, closes the loop from OTAO (FB) to AN, so
   that the midband gain is Cin/Cf. A pseudo-resistor holds each OTA input at
   DC, AP to VREF and AN to FB.

Band edges
   CL, 16 units on OTAO, and the OTA's transconductance set the upper edge
   f_H, and in ECG the output buffer's pole into the ADC's capacitor adds to
   it. The lower edge f_L is set by the DC servo, which integrates OTAO
   against VREF and drives SERVOP and SERVON into the OTA's aux amplifier,
   so that OTAO holds VREF whatever the input wells leak.

Range
   RANGE at VSS selects ECG and RANGE at VDD selects EMG. The bias generator
   steps the OTA current by ten between the two and switches the output
   buffer's tail. RANGE is static. After it changes, the servo settles OTAO
   again, as the settling plot below shows, and samples taken before that
   should be discarded.

Output buffer
   ``out_buf`` is a bulk-driven follower with a range-switched tail and an
   rppd isolation resistor in series with OUT. It is sized for the ADC's 2 pF
   sampling capacitor.

Reference and bias
   ``vref_buf`` buffers a diode divider between VDD and VSS to VREF at
   mid-supply. ``bias_gen`` takes the reference current at IBIAS and mirrors
   it to every block, with the EMG branches switched by RANGE.

Pins
----

The pins are the ports of ``exg_channel`` (``spice/exg_channel.spice``).

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - supply, 0.55 V to 0.7 V
   * - VSS
     - supply
     - ground
   * - INP, INN
     - input
     - electrode inputs, AC-coupled through Cin
   * - OUT
     - output
     - to the ADC's sampling capacitor, through the buffer's isolation
       resistor
   * - VREF
     - output
     - mid-supply reference, to which the electrodes' common mode is referred
   * - IBIAS
     - input
     - reference current, sourced into the pin from VDD
   * - RANGE
     - input
     - static, VSS for ECG and VDD for EMG

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Condition
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply voltage VDD
     - 0.55
     - 0.6
     - 0.7
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - IBIAS, sourced into ``bias_gen``
     -
     - 5
     -
     - nA
   * - Load on OUT, the ADC's sampling capacitor
     -
     - 2
     -
     - pF
   * - Electrode resistance, each input
     -
     - 1
     -
     - Mohm

RANGE is held static, at VSS for ECG or at VDD for EMG. The channel's
benches drive IBIAS from an ideal 5 nA source with 1 pF on the line, and RANGE
through 10 kohm with 100 fF.

The specification is verified at four corners, in which the resistor,
capacitor and HBT corners are paired with the MOS corner:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (C)
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 0.6
     - 27
     - typical
   * - slow_cold
     - ss
     - 0.55
     - 0
     - wcs, bcs, wcs
   * - fast_hot
     - ff
     - 0.7
     - 70
     - bcs, wcs, bcs
   * - fast_hot_low
     - ff
     - 0.55
     - 70
     - bcs, wcs, bcs

Both upper band edges are also held at the crossings of the transistors
against the passives, where the edge of a weak-inversion transconductance
over a MIM load is highest or lowest (``signoff/exg_edges.toml``):

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (C)
     - Resistors, capacitors, HBT
   * - fast_hot_low_swapped
     - ff
     - 0.55
     - 70
     - wcs, bcs, wcs
   * - fast_hot_swapped
     - ff
     - 0.7
     - 70
     - wcs, bcs, wcs
   * - fast_cold_high_swapped
     - ff
     - 0.7
     - 0
     - wcs, bcs, wcs
   * - slow_hot_low_swapped
     - ss
     - 0.55
     - 70
     - bcs, wcs, bcs
   * - slow_hot_high_swapped
     - ss
     - 0.7
     - 70
     - bcs, wcs, bcs
   * - slow_cold_swapped
     - ss
     - 0.55
     - 0
     - bcs, wcs, bcs

Electrical characteristics
--------------------------

The table below is written by ``scripts/datasheet_table.py`` (``make
datasheet``) from the runs that ``make signoff`` leaves in ``build/signoff``.
It holds every row of the specification (``signoff/exg_channel.limits.toml``)
and of the project (``signoff/exg_channel.toml``, ``signoff/exg_core.toml``,
``signoff/exg_edges.toml``).
Each row is given in each range it is judged in, with its minimum and maximum
over the corners, the corner of each, and its typical value at tt. A row that
is not met, or not run, is listed after the table with the reason that
``signoff/pending`` gives for it.

.. include:: datasheet_table.rst

Typical performance
-------------------

The plots are drawn by ``scripts/datasheet_plots.py`` (``make datasheet``),
which runs each bench through ``signoff sim`` with the sign-off configuration
and repeats the deck that the run left, with a line added to write the curve.
The repeated deck must print the same figure as the run, so each curve comes
from the same deck and netlist as the bench's figures. The runs are kept in
``build/datasheet``.

.. include:: datasheet_plots.rst

Layout
------

.. figure:: exg_core_layout.png
   :alt: drawn layout of exg_core

   The drawn core, from ``make doc/exg_core_layout.png``, which draws
   ``build/layout/exg_core.gds`` (``make layout``) with the kit's layer
   colours.

The core contains the OTA, both pseudo-resistors and the cap_cmim array, in
which a ring of dummy units surrounds Cin, Cf and CL. ``signoff run
signoff/exg_core.toml`` checks it against the kit's DRC deck, matches it with
its schematic in LVS, requires LVS to catch a planted fault (one input well
strapped to the other input), and measures the core's own transconductance
and bounding box, which are in the table above. The input wells' substrate
junctions, which Magic does not extract, are added beside the core from
``spice/exg_wells.spice``, sized to the drawn wells.

Behavioural model
-----------------

``model/exg_channel.sv`` is a real-number SystemVerilog model of the channel
for the SoC's simulations. It runs in Icarus Verilog (``iverilog -g2012``) at
a fixed time step DT. It covers the midband gain, the core's two upper poles
and the output buffer's pole in each range, the high-pass set by the servo,
the input-referred noise and the supply current in each range.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 62

   * - Port
     - Direction
     - Type
     - Description
   * - INP, INN
     - input
     - real
     - electrode voltages; the model puts R_EL in series with each pin
   * - OUT
     - output
     - real
     - channel output, clipped 50 mV inside the rails, 0 V while off
   * - VREF
     - output
     - real
     - VDD/2, 0 V while off
   * - RANGE
     - input
     - logic
     - 0 ECG, 1 EMG
   * - VDD
     - input
     - real
     - supply; the channel is off below VDD_MIN (0.5 V)
   * - IBIAS
     - input
     - real
     - reference current; the channel is off below 0.5 nA

The supply current of the range, scaled by IBIAS/5 nA, is the real ``idd``
inside the module.

Its poles are computed from physical quantities, so that its agreement with
the transistors tests its equations:

- midband gain A0 = CIN/CF;
- the core's nodal equations with R_EL on each input give the denominator
  1 + s (tau_in + tau_c) + s^2 tau_in tau_x, with tau_in = R_EL CIN,
  tau_c = (CL C_T + CF (CIN + CP)) / (GM CF),
  tau_x = (CL (CF + CP) + CF CP) / (GM CF) and C_T = CIN + CF + CP, whose two
  real poles the model realises;
- the buffer's pole, tau_buf = C_BUF / GM_BUF + R_ISO C_BUF;
- the servo integrates OTAO - VREF with TAU_S through a pole pair at F_SERVO
  with Q_SERVO, and its drive times K_S is an offset at the OTA's input,
  which reaches OTAO through the noise gain
  NG(s) = (G_P + G_J + s C_T) / (G_P + s CF);
- the input-referred noise density EN_WHITE^2 + EN_FLICKER^2/f +
  EN_JUNCTION^2/f^2 of the range, from a seeded generator, added to INP.

Each section is stepped by its exact exponential, and the servo's pole pair
by a bilinear step with its frequency prewarped. The model's own functions
``fh_hz`` and ``fl_hz`` give its upper and lower -3 dB frequencies.

Its parameters are measured by ``scripts/model_params.py`` from block
benches at the corner: Gm and the capacitances at OTAO and the inputs on the
extracted core, held at the levels of the channel's own operating point; the
pseudo-resistor, the servo block, the servo's range and the output buffer on
their schematics; the noise densities fitted to the channel's ``.noise``; the
supply current from the channel's operating point. Its defaults are the tt
figures of the model bench in ``signoff run signoff/exg_channel.toml`` on
2026-12-26:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Parameter
     - tt default
     - Quantity
   * - GM_ECG, GM_EMG
     - 551 nS, 5503 nS
     - the core's Gm from AP and AN to OTAO
   * - CIN, CF, CP
     - 20.19 pF, 426 fF, 720 fF
     - input, feedback and other input capacitance
   * - CL_ECG, CL_EMG
     - 3.36 pF, 2.21 pF
     - load at OTAO as the OTA sees it near each edge
   * - R_EL
     - 1 Mohm
     - electrode resistance on each input
   * - G_P, G_J
     - 6.4 fS, 18.5 pS
     - pseudo-resistor and input-well conductance
   * - TAU_S, F_SERVO, Q_SERVO
     - 1.39 s, 100 kHz, 0.5
     - servo integrator and its pole pair
   * - K_S_ECG, K_S_EMG
     - 0.113, 0.114
     - servo drive to the OTA's input offset
   * - GM_BUF_ECG, GM_BUF_EMG, C_BUF, R_ISO
     - 5.7 nS, 344 nS, 2.00 pF, 19.6 kohm
     - output buffer
   * - EN_WHITE, EN_FLICKER, EN_JUNCTION (ECG)
     - 2.5, 24.5, 13.8 uV/sqrt(Hz)
     - input noise densities, the last two at 1 Hz
   * - EN_WHITE, EN_FLICKER, EN_JUNCTION (EMG)
     - 1.9, 46.3, 20.7 uV/sqrt(Hz)
     - input noise densities, the last two at 1 Hz
   * - IDD_ECG, IDD_EMG
     - 86.2 nA, 572 nA
     - supply current at 5 nA on IBIAS

At tt the model gives 33.51 dB, f_H of 288 Hz in ECG and 3590 Hz in EMG, and
f_L of 0.52 Hz. The ``model`` bench measures the model's upper edge from sine
amplitudes at every corner and compares it with the ``ac`` deck on the
extracted channel; the rows model_fh and model_edge_emg in the table above
hold its figures. ``make model-test`` runs a self-checking testbench of 16
checks: the gain at 40 Hz within 0.2 dB of CIN/CF, both edges within 5% of
the model's own functions, OUT settling after a RANGE change, and no unknown
or non-finite value on OUT through power-up.

The model's lower edge is about half the transistors' (0.52 Hz against
1.05 Hz at tt in ECG), because K_S is the servo's gain averaged over its full
swing (``servo_range``), while the small-signal gain that sets f_L is higher
(0.133 against 0.096 in EMG at fast_hot_low, measured on the core at the
channel's levels). The model has no offset transient after a RANGE change,
which the transistors show (settling plot above), and its transconductances
do not follow IBIAS.

Long record
~~~~~~~~~~~

``make record`` runs a 60 s ECG record on the model at its tt defaults: a
1 mV, 1 Hz differential sine, a 300 mV step of the electrode offset on INP at
10 s, noise on with a fixed seed, DT = 20 us. The output settles to within 1% of the signal's amplitude
(0.42 mV at the output) of a record without the step 8.78 s after the step,
and the input-referred noise over 0.5 to 150 Hz, taken from the record
without the step after the sine is fitted and taken off, is 68.5 uVrms
against 69.0 uVrms from the model's own density (model, ``make record`` on
2026-12-26, 206 s of CPU time).
