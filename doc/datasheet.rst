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
   f_H. The lower edge f_L is set by the DC servo, which integrates OTAO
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

Electrical characteristics
--------------------------

The table below is written by ``scripts/datasheet_table.py`` (``make
datasheet``) from the runs that ``make signoff`` leaves in ``build/signoff``.
It holds every row of the specification (``signoff/exg_channel.limits.toml``)
and of the project (``signoff/exg_channel.toml``, ``signoff/exg_core.toml``).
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

This section is reserved for the channel's real-number SystemVerilog model:
its equations, its parameters, and the result of the long model record. The model is not built yet and ``signoff/pending``
lists it, so the table's ``model_fh`` row, which compares the model's upper
band edge with the extracted channel, prints as not run.
