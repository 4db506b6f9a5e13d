Bukwell datasheet
=================

Bukwell is the 915 MHz RF energy harvester of a battery-less SKY130 sensor tag. It takes power from a
50 Ohm antenna, stores it as a DC voltage on VOUT and asserts power-good (PG) once VOUT is high enough for the
tag to run. There is no other supply and no clock, and every block on the chip runs from VOUT.

An off-chip L-match feeds rect_core, a twelve-stage, level-3 back-compensated Dickson rectifier. The gates of
nfet_01v8 devices 1 to 3 sit on node k+3 and those of pfet_01v8 devices 4 to 11 on node k-4, so each gate
sees part of the stage voltage and the effective threshold falls. Device 12 stays diode-connected to limit
reverse leakage, each PMOS has its own n-well on its source, and the pump capacitors are cap_mim_m3_1. A
nanoamp beta-multiplier bias with a start-up that works at DC feeds a reference (a diode-connected nfet_01v8
under res_high_po, filtered by 2 pF to give VREF) and, from a sixth leg, an unfiltered copy of the same string
and diode (vcopy). A 36 MOhm res_high_po divider on VOUT has 16 sub-taps for the power-good comparator, which
has cross-coupled hysteresis, a 4-bit trim, a 120 fF lead from VOUT onto the selected tap and an extra tail
that grows on a fast fall. One further tap (TAP_LIM) feeds a one-stage amplifier that drives an nfet_01v8
shunt that clamps VOUT below 1.95 V.

The copy settles within microseconds of the bias, while VREF alone would charge its filter from 15 nA. At
start a buffer in pg_comp therefore drives VREF onto vcopy with up to 120 nA until the two agree, and the
ready signal that releases PG waits for that agreement (see PG in the pin table). The buffer settles VREF
about 10 mV above vcopy, and VREF counts as agreeing while it lies between about 75 mV below and 55 mV
above vcopy, so mirror mismatch cannot hold the balance outside that window. A brown-out comparator
compares sub-tap t0 with vcopy and drops ready when VOUT sags, so every recovery runs the same sequence
again.

.. code-block:: text

      50 Ohm source, P_av
             │
      L1 119 nH + R1 22.8 Ohm          off-chip L-match (Q 30)
             ├──── C1 1 fF ──── GND
             │
             RF
             ▼
      rect_core (12 stages)
             │
            VOUT ──┬── cstore 50 pF ─── external storage, optional
                   ├── divider ──TAP_LIM──────────► limiter (amplifier, nfet shunt on VOUT)
                   │      └── 16 sub-taps ──► trim tree ──► pg_comp ──► PG
                   │                              ▲
                   │                          TRIM[3:0]
                   ├── bias ──► vref ──┬── VREF, 2 pF filter ──► pg_comp and limiter
                   │                   └── vcopy, unfiltered ──► pg_comp (VREF buffer, ready, brown-out)
                   └── tag load

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Description
   * - RF
     - input
     - From the matching network, referred to GND
   * - VOUT
     - inout
     - Storage node and the only supply of the bias, reference, monitor and limiter
   * - GND
     - ground
     - Substrate and RF return
   * - PG
     - output
     - Power-good, CMOS between GND and VOUT. It is low below the falling threshold, and after start-up or a
       brown-out it is held low until ready asserts. ready asserts about 15 us after VREF has come to agree
       with vcopy, plus about 25 us for VREF to relax once the buffer stops, and only while the bias runs
       and the brown-out detector is not asserted.
   * - TRIM[3:0]
     - input
     - Static threshold code at CMOS levels of VOUT, TRIM3 the most significant bit. A higher code gives a
       higher threshold, and 1000 is the untrimmed code.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Parameter
     - Value
   * - RF frequency
     - 915 MHz
   * - Source
     - 50 Ohm, available power from -14 dBm to 0 dBm (the rows are set at -14, -10 and 0 dBm)
   * - L-match, off-chip
     - L1 of 119 nH in series with R1 of 22.8 Ohm (inductor Q of 30), then C1 of 1 fF from RF to GND. The core's
       own input capacitance provides the shunt capacitance, so C1 only keeps the network in its form. The
       match was tuned once at -14 dBm, tt, on the extracted core (``benches/lmatch.spice``).
   * - VOUT
     - 0.9 V to 1.95 V for the monitor
   * - On-chip storage
     - 50 pF (cstore). External storage from none to 10 uF keeps the limiter stable (see the limiter section).
   * - Load
     - 1 MOhm for the -14 dBm and 0 dBm rows, 250 kOhm for the -10 dBm row
   * - Temperature
     - 0 C to 70 C

The rows are simulated at three corners, or at tt alone where a row says so. vdd is the storage voltage at
which a block bench powers the bias, reference, monitor and limiter. The rectifier benches set VOUT from the
row's own hold instead.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.5 V
     - 27 C
     - nominal
   * - ss_cold
     - ss
     - 0.9 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.95 V
     - 70 C
     - low

Rows with mismatch run 30 fixed-seed samples at every corner.

Electrical characteristics
--------------------------

The tables below are those of the signoff run that ``.ci/run`` made on a clean clone of revision 93e1722
(``signoff/bukwell.toml`` and, for core_m14, ``signoff/rect_core.toml``), and every figure comes from the
bench named in its Run column. In that run the monitor blocks were schematics, bias and vref had no
unfiltered copy of VREF yet, and pg_comp was the previous design, with a 320 us ready delay in place of the
VREF buffer and without the tap lead or the fast-fall tail. Rows marked D come instead from the
``.ci/run`` of revision 2ec5365, whose trip ramps start from dead nodes. The other rows have not been
updated for this revision. The other figures of this revision's CI run are in the README's results table,
and the sections after the trim procedure give this revision's own runs of the new behaviour. Typ is the tt corner, and Min and
Max are taken over tt, ss_cold and ff_hot. Where a row has mismatch, Min and Max span all 90 samples and Typ
is the mean of the 30 tt samples. A row judged at tt alone gives Typ only. The Source column says where the
transistors come from:

- E: rect_core from the extraction of its drawn layout, every other cell as its schematic.
- S: schematic throughout.
- D: bias, vref and pg_comp from the extraction of their drawn layouts, cstore, divider and limiter as
  their schematics (this revision).
- M: the model.

The benches rect_m14, rect_m10, rect_m17, rect_p0, whole and the power steps run the whole harvester from
the 50 Ohm source, with the monitor and limiter attached and trimmed by the production rule. rect_match and
core_m14 run the core alone behind the match, and rect_stage a single stage. A drift row passes when the
mean storage drift over the last 200 RF cycles, after the storage is released from a hold at the row's
voltage, is not negative. Efficiency is the load power over the available power, and conversion is the
output power over the power that the core receives.

.. list-table:: Rectifier
   :header-rows: 1
   :widths: 24 26 8 8 8 7 11 8

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run
     - Source
   * - Storage drift from a 1.25 V hold
     - -14 dBm, 1 MOhm
     - 4.07
     - 26.0
     - 26.0
     - mV/us
     - rect_m14
     - E
   * - Storage drift from a 1.2247 V hold (6 uW in the load)
     - -10 dBm, 250 kOhm
     - fails at ff_hot [#m10]_
     - 3.04
     - 6.07
     - mV/us
     - rect_m10
     - E
   * - Storage drift from a 1.25 V hold (stretch)
     - -17 dBm, 1 MOhm, tt
     -
     - fails [#m17]_
     -
     - mV/us
     - rect_m17
     - E
   * - Mean VOUT over the last 200 cycles
     - 0 dBm, 1 MOhm, from a 1.95 V preset
     - 1.682
     - 1.756
     - 1.823
     - V
     - rect_p0
     - E
   * - Conversion of the received power
     - -14 dBm, 1.25 V held, core behind the match
     - 7.61
     - 14.4
     - 14.4
     - \%
     - rect_match
     - E
   * - Conversion of the received power
     - -10 dBm, 1.2247 V held, core behind the match
     - 6.15
     - 9.97
     - 10.3
     - \%
     - rect_match
     - E
   * - Settled output over that of the diode-connected baseline
     - -14 dBm, 1 MOhm, tt (1.567 V over 0.336 V)
     -
     - 4.66
     -
     -
     - rect_ratio
     - S
   * - Forward over reverse charge a cycle, one compensated PMOS stage
     - -14 dBm swing, tt
     -
     - 4.22
     -
     -
     - rect_stage
     - S
   * - Core alone, storage drift from a 1.25 V hold
     - -14 dBm, 1 MOhm and 50 pF, no monitor or limiter
     - 8.52
     - 34.0
     - 34.0
     - mV/us
     - core_m14
     - E

.. list-table:: Main function
   :header-rows: 1
   :widths: 24 26 8 8 8 7 11 8

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run
     - Source
   * - PG over VOUT at the end of the run
     - -14 dBm, 1 MOhm, released from 10 mV below the rising trip
     - 0.990
     - 0.990
     - 0.990
     -
     - whole
     - E
   * - RF cycles from release until PG rises
     - as above
     - 5,816
     - 6,692
     - 16,525
     - cycles
     - whole
     - E
   * - Settled VOUT
     - -14 dBm, 1 MOhm, tt, from two holds that bracket it
     -
     - 1.589
     -
     - V
     - model
     - E
   * - Efficiency at the settled VOUT
     - as above
     -
     - 6.3
     -
     - \%
     - model
     - E

.. list-table:: Power-good monitor
   :header-rows: 1
   :widths: 24 26 8 8 8 7 11 8

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run
     - Source
   * - Rising threshold after trim
     - 30 samples, each trimmed from its own untrimmed rise at 27 C
     - 1.175
     - 1.200
     - 1.216
     - V
     - pg_trim
     - D
   * - Hysteresis after trim
     - as above
     - 85.8
     - 110.0
     - 119.9
     - mV
     - pg_trim
     - D
   * - Sigma of the untrimmed rising threshold
     - 30 samples, TRIM[3:0] = 1000, measured at 27 C
     - 22.0
     - 22.6
     - 23.2
     - mV
     - pg_trim
     - D
   * - Trim span, code 15 rise minus code 0 rise
     - tt
     -
     - 410.6
     -
     - mV
     - trim_range
     - S
   * - Largest rise step between adjacent codes
     - tt
     -
     - 27.67
     -
     - mV
     - trim_range
     - S
   * - PG low, highest PG over VOUT below the trip
     - slow ramps up and down between 0.9 V and the threshold
     - 4.6e-5
     - 4.6e-5
     - 2.4e-4
     -
     - pg_range
     - S
   * - PG high, lowest PG over VOUT above the trip
     - from the threshold to 1.95 V
     - 0.9973
     - 0.9998
     - 1.0000
     -
     - pg_range
     - S
   * - PG over VOUT on a fast rise
     - from 0 V in 20 us, stopping at 1.05 V or 1.15 V
     - 5.9e-6
     - 5.9e-6
     - 2.0e-5
     -
     - pg_range
     - S
   * - PG over VOUT held below the trip after a sag
     - sags to 0.3, 0.5, 0.7, 0.92 and 0.97 V, return in 20 us to 10 mV below the rising trip
     - 3.4e-4
     - 1.8e-3
     - 1.2e-2
     -
     - pg_sag
     - S
   * - PG over VOUT after each sag and a ramp above the trip
     - ramp to 20 mV above the rising trip, once ready has asserted again
     - 0.9996
     - 0.9997
     - 1.0000
     -
     - pg_sag
     - S

.. list-table:: Current, bias and limiter
   :header-rows: 1
   :widths: 24 26 8 8 8 7 11 8

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run
     - Source
   * - Current of the bias, reference, divider, comparator and limiter
     - VOUT at 1.5 V, tt, averaged over a transient
     -
     - 275.9
     -
     - nA
     - iq
     - D
   * - Bias current after start-up
     - VOUT ramped from 0 V to vdd in 10 ms, no initial conditions
     - 12.5
     - 15.0
     - 19.0
     - nA
     - bias_start
     - S
   * - Bias current after start-up
     - VOUT ramped from 0 V to vdd in 10 s
     - 12.5
     - 15.0
     - 19.0
     - nA
     - bias_start_slow
     - S
   * - Bias current after a restart
     - VOUT sagged to 0.3 V for 2 s and returned to vdd
     - 12.5
     - 15.0
     - 19.0
     - nA
     - bias_start_slow
     - S
   * - Limiter phase margin, least of 31 cases
     - shunt current 5 nA to 400 uA, storage 50 pF to 10 uF
     - 49.5
     - 61.8
     - 61.8
     - deg
     - lim_loop
     - S
   * - Limiter clamp, settled VOUT
     - 100 uA into the limiter, divider, bias, reference and cstore, 30 samples
     - 1.581
     - 1.773
     - 1.926
     - V
     - lim_clamp
     - S

The iq bench now powers the monitor from the corner supply but at most 1.5 V, so at ff_hot, whose 1.95 V
lies above the clamp, it reports the monitor current instead of the shunt's. A ``signoff sim`` of iq in
this revision with bias, vref and pg_comp extracted (divider, limiter and cstore schematic) gives 426.1 nA
at ff_hot from 1.5 V, above the 400 nA that the specification sets at tt; the iq_1v5 row is judged at tt only.

.. list-table:: Power steps
   :header-rows: 1
   :widths: 24 26 8 8 8 7 11 8

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run
     - Source
   * - Peak VOUT on a power step
     - -14 dBm to 0 dBm in 1 us from 1.25 V, 1 MOhm
     - 1.777
     - 1.844
     - 1.910
     - V
     - rect_step_rise
     - E
   * - Peak VOUT on a dead tag
     - 0 dBm with every node, the bias and the reference at 0 V, 1 MOhm, old end condition [#dead]_
     - 0.902
     - 1.047
     - 1.196
     - V
     - rect_step_dead
     - E
   * - Least VOUT above the falling trip during a fade
     - 0 dBm fading to -14 dBm from 1.70 V, until the shunt lets go
     - 387
     - 516
     - 637
     - mV
     - rect_step_fade
     - E
   * - Least PG over VOUT during the fade
     - as above
     - 0.9998
     - 0.9998
     - 1.0001
     -
     - rect_step_fade
     - E

.. list-table:: Model and settled output, -14 dBm into 1 MOhm, tt
   :header-rows: 1
   :widths: 40 14 10 16 10

   * - Parameter
     - Typ
     - Unit
     - Run
     - Source
   * - Settled VOUT, transistors (secant of holds at 1.524 and 1.604 V)
     - 1.589
     - V
     - model
     - E
   * - Settled VOUT, model
     - 1.564
     - V
     - model, model_output
     - M
   * - Efficiency, load power over available power (model)
     - 6.1
     - \%
     - model
     - M
   * - Available, reflected, lost in the inductor, received by the core
     - 39.8, 4.4, 8.2, 27.2
     - uW
     - model
     - M
   * - Amplitude at RF, core input resistance and capacitance
     - 0.576, 6.09, 254
     - V, kOhm, fF
     - model
     - M
   * - Monitor current and chain leakage at the settled VOUT
     - 253, 18
     - nA
     - model
     - M
   * - Ripple at the storage, I/(f C) with 53.9 pF (a lower bound)
     - 37
     - uV
     - model
     - M
   * - Ripple at the storage within one RF cycle, peak to peak, near the settled VOUT
     - 0.84 to 0.89
     - mV
     - model (reference holds)
     - E
   * - Largest residual of T(c) = T(8) k(8)/k(c), codes 0, 4, 12 and 15
     - -1.87
     - mV
     - model
     - S

The model takes its parameters from block runs of the extracted core with its output held, of its reverse
leakage at DC and of the monitor's current at DC, all made in the same bench at the same corner
(``doc/design_notes.rst``, Model). VOUT and efficiency from -20 to 0 dBm at every corner are in the plot
below, from ``make model-records``.

.. [#m10] At ff_hot the mean of the window lies 27.8 mV below the 1.2247 V hold, so the bench gives no drift
   figure there. See eff_m10dbm_250k in the compliance table.
.. [#m17] The mean of the window lies 9.2 mV below the 1.25 V hold.
.. [#dead] In the run of 93e1722 rect_step_dead ended at the first 20 mV dip below a peak, which at ff_hot
   was a local peak while the clamp still followed a charging VREF. The bench now ends only once VREF is
   within 1 % of its DC value and VOUT within 50 mV of its clamp. That takes longer than the CI budget, so
   it runs outside CI (``make dead-peak``), and its figure is not yet available for this revision.

Specification compliance
------------------------

The table holds every row of the specification's locked limits, for the harvester and for rect_core alone,
and then the project's own rows. A stretch row is printed and gates nothing. The figures are those of the
electrical characteristics, from the same sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 18 30 11 7 34

   * - Row
     - Requirement
     - Status
     - Source
     - Figure and reason
   * - vout_m14dbm_1meg
     - At least 1.25 V into 1 MOhm at -14 dBm, every corner, extracted (drift from a 1.25 V hold of at
       least 0 mV/us)
     - met
     - E
     - 4.07 mV/us at ss_cold
   * - eff_m10dbm_250k
     - At least 6 % efficiency into 250 kOhm at -10 dBm, every corner, extracted (drift from a 1.2247 V hold
       of at least 0 mV/us)
     - unmet at ff_hot
     - E
     - Met at tt (3.04 mV/us) and ss_cold (6.07 mV/us). At ff_hot the window mean lies 27.8 mV below the
       hold, because the core delivers 3.36 uA of the 5.1 uA needed there (rect_match, 6.1 % conversion
       against a budget of 8.4 %). At ff and 70 C the top compensated PMOS (XM10, XM11) stay above threshold
       in the reverse phase and conduct backward. Every sizing that cuts this reverse charge also cuts the
       forward current that the -14 dBm rows need at ss_cold. The five recorded attempts and the loss
       breakdown are in the design notes (Rectifier corners).
   * - comp_over_base
     - Settled output of the compensated Dickson at least 1.3 times that of the diode-connected baseline,
       -14 dBm into 1 MOhm, tt, schematic
     - met
     - S
     - 4.66 (1.567 V over 0.336 V)
   * - vout_0dbm_1meg
     - At most 1.95 V at 0 dBm into 1 MOhm, every corner, extracted
     - met
     - E
     - 1.823 V at ss_cold
   * - vout_m17dbm_1meg
     - Stretch. At least 1.25 V into 1 MOhm at -17 dBm, tt, extracted
     - not met
     - E
     - The window mean lies 9.2 mV below the 1.25 V hold.
   * - main_tt
     - The whole harvester at -14 dBm into 1 MOhm raises power-good (PG over VOUT at least 0.9), tt
     - met
     - E
     - 0.990, PG after 6,692 cycles
   * - main
     - The same at every corner
     - met
     - E
     - 0.990 at ss_cold, PG after 16,525 cycles
   * - pg_rise_trimmed
     - Rising threshold after trim 1.16 V to 1.24 V, every corner with mismatch
     - met
     - D
     - 1.175 V to 1.216 V over 90 samples
   * - pg_hysteresis
     - Hysteresis 60 mV to 160 mV, every corner with mismatch
     - met
     - D
     - 85.8 mV to 119.9 mV over 90 samples
   * - pg_untrimmed_sigma
     - Printed. Sigma of the untrimmed rising threshold, measured at 27 C
     - printed
     - D
     - 22.0 mV to 23.2 mV
   * - trim_span
     - At least 400 mV from the lowest code to the highest, tt
     - met
     - S
     - 410.6 mV [#trim]_
   * - trim_step
     - At most 28 mV between adjacent codes, tt
     - met
     - S
     - 27.67 mV [#trim]_
   * - pg_low
     - PG over VOUT at most 0.1 while VOUT lies between 0.9 V and the threshold, every corner
     - met
     - S
     - 2.4e-4 at ss_cold
   * - pg_high
     - PG over VOUT at least 0.9 while VOUT lies between the threshold and 1.95 V, every corner
     - met
     - S
     - 0.9973 at ss_cold
   * - iq_1v5
     - Reference, monitor and limiter current at most 400 nA at 1.5 V, tt
     - met
     - D
     - 275.9 nA
   * - limiter_phase_margin
     - Limiter phase margin at least 45 degrees over its shunt currents and storage capacitors, every corner
     - met
     - S
     - 49.5 degrees at ss_cold (400 uA, 10 nF)
   * - bias_startup
     - Bias current at least 2 nA after a storage ramp from 0 V, every corner
     - met
     - S
     - 12.5 nA at ss_cold
   * - model_agreement
     - The model's output at -14 dBm into 1 MOhm within 8 % of the extracted transistors, tt
     - met
     - M, E
     - 1.57 % (model 1.564 V, transistors 1.589 V)
   * - model_vout
     - Own row. The model's predicted VOUT at -14 dBm into 1 MOhm, typical, at least 1.25 V
     - met
     - M
     - 1.564 V
   * - core_m14dbm_1meg
     - rect_core alone, at least 1.25 V into 1 MOhm and 50 pF at -14 dBm, every corner, extracted
     - met
     - E
     - 8.52 mV/us at ss_cold
   * - step_peak
     - Own row. Peak VOUT at most 1.95 V for -14 dBm to 0 dBm in 1 us
     - met
     - E
     - 1.910 V at ss_cold
   * - dead_peak
     - Own row. Peak VOUT at most 1.95 V for 0 dBm on a dead tag
     - pending
     - E
     - 1.196 V at ss_cold in the run of 93e1722, with the old end condition [#dead]_. At ff_hot that run
       stopped on a local peak of 0.902 V. The row now runs outside CI on a settled VREF and clamp and has
       no figure for this revision yet.
   * - fade_margin
     - Own row. VOUT stays above the falling trip while 0 dBm fades to -14 dBm
     - met
     - E
     - 387 mV at ff_hot
   * - fade_pg
     - Own row. PG over VOUT at least 0.9 through the fade
     - met
     - E
     - 0.9998 at ff_hot
   * - pg_fast_rise
     - Own row. PG over VOUT at most 0.1 on a rise from 0 V in 20 us that stops at 1.05 V or 1.15 V
     - met
     - S
     - 2.0e-5 at ss_cold
   * - sag_pg_low
     - Own row. PG over VOUT at most 0.1 after a sag, while VOUT is held 10 mV below the rising trip
     - met
     - S
     - 1.2e-2 at ss_cold
   * - sag_pg_high
     - Own row. PG over VOUT at least 0.9 after each sag, once VOUT ramps 20 mV above the rising trip
     - met
     - S
     - 0.9996 at ss_cold
   * - bias_start_dc
     - Own row. Bias current at least 2 nA after a 10 s storage ramp
     - met
     - S
     - 12.5 nA at ss_cold
   * - bias_restart
     - Own row. Bias current at least 2 nA after a sag to 0.3 V for 2 s
     - met
     - S
     - 12.5 nA at ss_cold
   * - limiter_clamp
     - Own row. Settled VOUT at most 1.95 V with 100 uA into the limiter, every corner with mismatch
     - missed at ss_cold
     - D
     - 1.980 V, ss_cold sample 30 (1.926 V in the run of 93e1722, with other mismatch draws of the
       limiter); pending with its analysis
   * - dead_pg
     - Own row. PG over VOUT at least 0.9 after 2 ms from dead nodes at 1.30 V, trimmed, every corner with
       mismatch
     - met
     - D
     - 0.99993, ff_hot sample 19
   * - gate_parity
     - Own row. Forward over reverse charge at least 1 in one compensated PMOS stage, tt
     - met
     - S
     - 4.22
   * - conversion_m14
     - Own row, printed budget. rect_core conversion at least 6.1 % at -14 dBm with 1.25 V held
     - met
     - E
     - 7.61 % at ss_cold
   * - conversion_m10
     - Own row, printed budget. rect_core conversion at least 8.4 % at -10 dBm with 1.2247 V held
     - missed at ff_hot
     - E
     - 6.15 % at ff_hot, the same reverse conduction as eff_m10dbm_250k

.. [#trim] The trim rows are judged at tt. With the uniform trim table of 93e1722, a separate ``signoff sim``
   of trim_range gave a largest step of 28.8 mV at ss_cold and a span of 395 mV at ff_hot (schematic). This
   revision's table and its figures at every corner are in the trim procedure.

This revision adds pg_fall_margin to the CI rows, and the rows dead_start_pg, dead_start_early,
pg_fall_rearm and pg_fall_return, which run outside CI. They are not in the table, because the run of
93e1722 did not have them. Their figures are in the sections on the start-up from a dead tag and on PG on a
falling VOUT, and pg_fall_margin stands open in ``signoff/pending``.

The following cases lie outside the rows and are still open:

- At 70 C, -10 dBm converts only 4.7 % to 6.0 % and gives 2.55 uA to 3.21 uA against the 5.1 uA needed, at
  the crossings of ss at 0.9 V, ff at 0.9 V, and ff with resistors and capacitors high (``make crossings``, E).
  This is the ff_hot mechanism of eff_m10dbm_250k.
- At ss, 0 C with resistors and capacitors low, the core gives 1.31 uA at -14 dBm against the 1.40 uA that
  1 MOhm and the monitor need (``make crossings``, E).
- At the same crossing the clamp sits at 1.907 V at 100 uA without mismatch (``make crossings``, S).
  Mismatch samples were not run there, and the ss_cold samples spread to 1.926 V, so samples at this
  crossing may pass 1.95 V.
- A 200 uA surge ramped into VOUT in 1 us peaks at 1.962 V (tt), 2.149 V (ss_cold) and 1.905 V (ff_hot)
  (``make limiter-fast-rise``, S). The rectifier delivers about 10 uA at 0 dBm, so the harvester's own
  power steps do not reach this case.

Trim procedure
--------------

The rising threshold is trimmed once in production, at 27 C:

1. Set TRIM[3:0] to 1000 (code 8).
2. Ramp VOUT slowly through the threshold and record the VOUT at which PG rises. The benches ramp at 20 V/s,
   where comparator delay moves the trip by well under 1 mV.
3. Run ``model/trim_code.py`` with that threshold and set TRIM[3:0] to the printed bits.

.. code-block:: text

   $ model/trim_code.py 1.2154
   code 7  TRIM[3:0] 0111  trimmed rise 1.1884 V at 27 C

The command needs only Python 3.11 or later and runs from any folder. The threshold is given in volts or
with its unit (``1.2154``, ``1.2154V``, ``1215.4mV`` and ``1215.4 mV`` are the same part). Every
input-referred error scales with the tap fraction, so the trimmed rise of code c is the untrimmed rise times
T(c) / T(8), where T(c) is the nominal rise of code c in the table below. The command picks the code whose
predicted rise lies nearest 1.200 V, the lower code on a tie. An untrimmed threshold from 1.0030 V to
1.5078 V gets a code within 1.16 V to 1.24 V. A part outside that range is refused with a message on
stderr, no code and exit status 1:

.. code-block:: text

   $ model/trim_code.py 1.6
   trim_code: untrimmed threshold 1.6 V is out of the trim range, the best code gives 1.31574 V, outside 1.16 to 1.24 V

The pg_trim bench applies the same rule to every mismatch sample, and the trimmed rows of the electrical
characteristics come from it.

The divider's sub-taps set the nominal rising thresholds (``NOMINAL_V`` in ``model/bukwell/trim.py``):

.. list-table::
   :header-rows: 1

   * - Code
     - TRIM[3:0]
     - Nominal rise (V)
   * - 0
     - 0000
     - 0.99802
   * - 1
     - 0001
     - 1.02496
   * - 2
     - 0010
     - 1.05182
   * - 3
     - 0011
     - 1.07876
   * - 4
     - 0100
     - 1.10570
   * - 5
     - 0101
     - 1.13273
   * - 6
     - 0110
     - 1.15966
   * - 7
     - 0111
     - 1.18670
   * - 8
     - 1000
     - 1.21364
   * - 9
     - 1001
     - 1.24069
   * - 10
     - 1010
     - 1.26793
   * - 11
     - 1011
     - 1.29513
   * - 12
     - 1100
     - 1.32237
   * - 13
     - 1101
     - 1.34953
   * - 14
     - 1110
     - 1.37660
   * - 15
     - 1111
     - 1.40375

The steps are 26.86 mV to 27.24 mV. The whole trip scale follows VREF. Measured on ramps that start from
dead nodes, each step at ss_cold is 1.9 % to 3.3 % above its nominal and at tt 0.5 % to 0.9 % below it, so
each step is chosen from its measured ratio at ss_cold and tt to land at 27.75 mV on the worse of the two
(``doc/design_notes.rst``, Trim at every corner).

A ``signoff sim`` of trim_range in this revision, on the schematic divider with bias, vref and pg_comp
extracted and every ramp started from dead nodes, gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Span, code 15 rise minus code 0 rise (mV)
     - Largest step between adjacent codes (mV)
   * - tt
     - 403.5
     - 27.10
   * - ss_cold
     - 416.3
     - 27.87
   * - ff_hot
     - 388.2
     - 26.08

The span at ff_hot misses the 400 mV that trim_span_drawn (``signoff/blocks.toml``) asks at every corner,
and the row stands in ``signoff/pending`` with its analysis. VREF, and with it the trip scale, spreads with
process, so with every step at ss_cold at 28 mV no table of 16 codes spans more than 391.7 mV at ff_hot. A reference with less process spread would cure it.

Start-up from a dead tag
------------------------

Bench dead_start starts every node of the whole harvester at 0 V and drives -14 dBm into 1 MOhm, with
cstore alone as storage, until PG passes 0.9 of VOUT or 150,000 RF cycles have run. A run takes longer than
the CI budget, so it runs outside CI by ``make dead-start`` (``benches/dead_start.toml``, rows dead_start_pg
and dead_start_early). Our ``signoff sim`` of this revision at tt, with rect_core, bias and vref extracted
and pg_comp as its schematic, gave:

.. list-table::
   :header-rows: 1

   * - Event or figure
     - tt
   * - VOUT reaches the trimmed rising trip (1.209 V)
     - 56,850 cycles (62 us)
   * - PG rises
     - 94,275 cycles (103 us), VOUT 1.582 V
   * - PG over VOUT at the end (dead_start_pg, at least 0.9)
     - 0.9997
   * - Highest PG over VOUT before the trip (dead_start_early, at most 0.1)
     - 0.066

VOUT does not stall on the clamp, because VREF follows vcopy within microseconds of the bias start. PG
rises about 40 us after VOUT has passed the trip, which is the ready sequence. ss_cold and ff_hot were not
run to completion in this revision.

The monitor alone is started from dead nodes in every CI run. Bench pg_trim drives VOUT from 0 V to 1.30 V
in 50 us through 1 kOhm, with every node at 0 V and nothing preset, and holds it for 2 ms with the sample's
production code (row dead_pg, PG over VOUT at least 0.9 at the end, 30 samples at every corner). Its
trip ramps start the same way: VOUT rises from 0 V in 50 us and waits 300 us before the slow ramp, so the
trimmed thresholds above are those of a part that has just powered up. In the .ci/run of revision
2ec5365 every sample raised PG:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - PG over VOUT at the end (dead_pg)
     - 0.99993 to 1.00007
     - 0.99995 to 1.00006
     - 0.99993 to 1.00029
   * - PG rises after VOUT starts (us)
     - 107 to 145
     - 146 to 215
     - 80 to 98

Bench pg_rearm continues the harvested sag of pg_fall (next section) to 0.85 V, below the brown-out trip,
and then returns -14 dBm. It runs outside CI by ``make pg-rearm`` (``benches/pg_rearm.toml``). In our
``signoff sim`` of this revision at tt, with rect_core, bias, vref and pg_comp extracted, VOUT bottomed at
0.828 V. PG stayed at most 0.1 of VOUT (highest 0.0995, but that run measured the hold from PG's own falling edge;
the measurement now starts it when ready falls, and the run was not repeated) until VOUT had passed the rising
trip and ready had run again, 90 us after the RF returned, and PG then rose again (PG over VOUT 0.901 at the
end of the run, row pg_fall_return). The other corners were not run.

PG on a falling VOUT
--------------------

When the RF leaves a settled -14 dBm harvester into 1 MOhm with cstore alone, VOUT falls about 20 mV/us
through the falling trip. Bench pg_fall_rate ramps the monitor's supply through 100 Ohm at a fixed rate,
down from 0.1 V above the rising trip to 0.12 V below the falling trip, and up from 0.05 V below the
falling trip to 0.1 V above the rising trip, with the production code of each corner and the ready chain
preset settled. The delay runs from VOUT crossing the trimmed static trip to PG crossing half of VOUT. The
comparator's designer ran it in this revision (``signoff sim benches/pg_fall_rate.toml``) on the schematic
pg_comp, with bias and vref extracted:

.. list-table::
   :header-rows: 1

   * - Edge and rate of VOUT
     - tt (us)
     - ss_cold (us)
     - ff_hot (us)
   * - Falling, 1 mV/us
     - 1.17
     - -4.40
     - 4.85
   * - Falling, 5 mV/us
     - 0.56
     - -1.17
     - 3.62
   * - Falling, 20 mV/us
     - 0.64
     - 1.10
     - 1.90
   * - Falling, 50 mV/us
     - 1.49
     - 2.50
     - 1.52
   * - Rising, 1 mV/us
     - 14.7
     - 14.1
     - 12.0
   * - Rising, 5 mV/us
     - 7.7
     - 8.8
     - 8.0
   * - Rising, 20 mV/us
     - 4.5
     - 6.0
     - 4.7
   * - Rising, 50 mV/us
     - 3.8
     - 5.4
     - 3.5

A negative delay means that PG fell before VOUT reached the trip. At ss_cold and slow rates the trim tree
barely conducts and the tap follows the capacitive ratio of the lead, so PG falls a few millivolts early.
PG never rose early.

On the drawn (extracted) pg_comp PG falls much later on a harvested sag. pg_fall in the ``.ci/run`` of
revision a6f9faf (rect_core, bias, vref and pg_comp extracted, 120 fF lead) found VOUT 216 mV (tt), 269 mV
(ss_cold) and 170 mV (ff_hot) below the trimmed falling trip when PG fell, against the -50 mV of
pg_fall_margin, about where the brown-out detector fires. A lead raised to 180 fF for the extracted node
gave 191, 269 and 150 mV (``signoff sim``), and a block run at 20 mV/us on the extraction at tt still put PG
8.4 us late. The cause is not traced, so the table
above holds for the schematic pg_comp only, and the row stands open in ``signoff/pending``.

Limiter stability and storage capacitance
-----------------------------------------

The limiter loop is broken at the shunt gate by a Tian probe in lim_loop, with the divider, bias, reference
and comparator loading VOUT and the rectifier represented by its output resistance of about 1 MOhm. The
bench sweeps five shunt currents (5 nA, 1 uA, 10 uA, 100 uA and 400 uA), each with cstore alone and with
1 nF, 10 nF, 100 nF, 1 uF or 10 uF added outside, and one case fed from the corner supply with cstore alone,
31 cases in all. The table gives the least phase margin over the five shunt currents for each storage
capacitor, from the lim_loop figures of the sign-off run (schematic). The shunt current of the least case
is given in parentheses.

.. list-table::
   :header-rows: 1

   * - External storage
     - tt (deg)
     - ss_cold (deg)
     - ff_hot (deg)
   * - none (cstore, 50 pF)
     - 86.3 (1 uA)
     - 88.7 (1 uA)
     - 83.7 (1 uA)
   * - 1 nF
     - 61.8 (1 uA)
     - 64.3 (400 uA)
     - 53.5 (1 uA)
   * - 10 nF
     - 67.8 (400 uA)
     - 49.5 (400 uA)
     - 63.0 (100 uA)
   * - 100 nF
     - 89.7 (100 uA)
     - 79.9 (400 uA)
     - 87.8 (100 uA)
   * - 1 uF
     - 91.4 (100 uA)
     - 91.5 (100 uA)
     - 91.4 (100 uA)
   * - 10 uF
     - 91.9 (100 uA)
     - 92.0 (400 uA)
     - 91.9 (100 uA)

Every storage capacitor from cstore alone to 10 uF outside keeps a margin of 49.5 degrees or more at every
corner and shunt current, so external storage in that range can be used. Larger capacitors were not
simulated. At ff_hot the 5 nA cases stay below unity loop gain over the whole sweep (gain margin of 98.1 dB
or more), and so does the supply case at every corner (107.4 dB to 115.7 dB).

Comparator noise
----------------

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise of the
power-good comparator is an estimate from a ``.noise`` analysis and is labelled as one.

.. list-table::
   :header-rows: 1

   * - Parameter (.noise estimate)
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Run
     - Source
   * - Noise of the rising threshold, referred to VOUT, code 8
     - 663
     - 617
     - 678
     - uV rms
     - model (tt); ``python3 -m bukwell.noise --code 8`` (ss_cold, ff_hot)
     - S

The input-referred density is integrated from 1 Hz to pi/2 times the -3 dB frequency of the comparator's
first stage (42 kHz at tt, 18.5 kHz at ss_cold, 77 kHz at ff_hot), with VOUT 20 mV below the rising trip.
At tt half of the noise power comes from the trim-tree switches in series with the tap input. Against the
hysteresis of at least 71 mV the noise is negligible, and against the trimmed window it is small beside
the trim step.

Plots
-----

.. image:: vout_vs_power.png

VOUT and efficiency against available power from the model at each corner, for 1 MOhm and 250 kOhm, with
the transistor points of the whole harvester at tt as markers (``make model-records``; M for the lines, E for
the markers). At the transistor points the model gives 0.906 V against 0.812 V at -17 dBm into 1 MOhm,
1.564 V against 1.589 V at -14 dBm, 1.208 V against 1.262 V at -10 dBm into 250 kOhm and 1.714 V against
1.711 V at -10 dBm into 1 MOhm. The curves are smooth at tt from -16 to -2 dBm. At ss_cold and ff_hot, and
at both ends of the range, the core held at a fixed output settles into a state that depends on its start,
so the curves jump there and some points are missing (``doc/design_notes.rst``, Model records). Only the
agreement at tt and -14 dBm is a specified row.

.. image:: trips_vs_code.png

Rising and falling trips against the trim code, as model lines and transistor markers at each corner. The
plot was drawn before this revision's trim table and shows the earlier table of uniform steps.

.. image:: rect_core_layout.png

The drawn rect_core, which every E row simulates from its extraction. In the same sign-off run it passes
DRC and LVS with an area of 7,355 um2.
