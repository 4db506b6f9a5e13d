Design notes
============

These notes keep each design failure we met, with its cause and the fix, and the attempts on every row
that is still open. Figures name the deck and corner that made them. Rectifier and harvester figures say
whether they come from the schematic core or from the extraction of the drawn core; the monitor, bias and
limiter are simulated as schematics throughout.

Rectifier
---------

- **No output from the reference sizes.** With W = 8 um devices and 2 pF pump caps, rect_core driven at
  0.36 to 0.45 V delivered about 0 uA into a 1.25 V hold while absorbing up to 95 uW. The compensated NMOS
  stages were 20 to 100 times stronger than the PMOS stages. They built front steps of about 0.2 V, so
  nodes 4 to 6 sat at 0.65 to 0.8 V, and devices 1, 2 and 4 to 6 saw reverse gate drive above threshold.
  We cut the NMOS devices to minimum width at L = 0.3 um.
- **pfet_01v8 is marginal at the -14 dBm swing.** At L = 0.15 um its subthreshold slope is poor, so the
  4 dV of reverse gate drive that level-3 compensation gives conducts almost as much as the forward drive.
  At L of 0.2 um and above the forward drive is barely above threshold. A one-stage bench (rect_stage)
  moved 0.58 fC forward and 0.59 fC back a cycle at 0.34 V swing (tt), 2.8 to 1 at 0.43 V and 5 to 1 at
  0.53 V. The node swing is therefore the lever.
- **Input capacitance broke the match.** The first cut presented about 0.5 pF and 4 to 5 kOhm, while the
  match needs less shunt capacitance than that at such a resistance, so the tune ran without a shunt
  capacitor and the input was detuned.
- **The chain settles slowly.** From a straight-line preset the stage nodes needed more than 5,000
  cycles. The benches therefore preset the nodes on the settled profile and hold for 3,000 cycles.
- **Bench error.** Splitting the drain current of rect_stage by its sign counted displacement current as
  conduction (about 3 fC either way). The charge is now integrated between the voltage crossings, where
  every terminal voltage is equal, so displacement current cancels.

- **Graded PMOS lengths.** A loss breakdown per device showed XM4, whose gate is on ground, taking 9.8 of
  27.6 uW at -14 dBm. The lower PMOS stages see 0.6 to 0.8 V of reverse gate drive and need a long
  channel, the upper ones need forward current. The lengths now fall from 0.4 um (XM4) to 0.15 um
  (XM10, XM11), the odd pump caps face the stage node with their bottom plate, and the match was retuned
  to 108 nH. rect_match at tt now gives 2.16 uA at -14 dBm (1.25 V held, 9.7 % conversion) and 6.36 uA at
  -10 dBm.
- **Dead ends on the way.** Small caps with a uniform L of 0.15 um (0.22 uA, reverse conduction), long
  upper stages (0.52 uA), a 48 um output diode (-0.7 uA), NMOS at L = 0.5 um (half the -10 dBm output)
  and W = 0.84 um (1.4 uA at -14 dBm).

Rectifier corners
~~~~~~~~~~~~~~~~~

The first cut missed its current budget at two corners in rect_match with the output held: ss_cold at
-14 dBm (1.45 uA needed with 1 MOhm and the monitor) and ff_hot at -10 dBm (5.1 uA needed with 250 kOhm
and the monitor). The attempts, all on the schematic core with the output held:

1. The first cut with uniform sizes and 0.39 pF caps: ss_cold -14 dBm 0.21 uA, ff_hot -10 dBm 2.32 uA.
2. Graded PMOS lengths and the odd caps' bottom plates on the stage nodes: ss_cold -14 dBm 0.87 uA,
   ff_hot -10 dBm 3.55 uA after 8,000 cycles.
3. A sweep of 24 sizings, each retuned at -14 dBm, tt, and settled for 8,000 cycles (NMOS width, PMOS
   width and lengths, device 12, both pump capacitors). The best ss_cold candidate reached 1.49 uA there
   but gave 4.10 uA at ff_hot, -10 dBm. Those sizings still had every PMOS drain on the outer diffusion.
4. Drains on the inner diffusion, devices 11 and 12 twice as wide, NMOS at the minimum width of 0.42 um,
   and a 30 fF estimate for the RF bus, retuned to 98 nH (best of 92, 95, 98 and 104 nH at -14 dBm, tt).
   Scratch runs of the core behind the match, held for 4,000 cycles, gave at -14 dBm 2.93 uA (tt),
   1.83 uA (ss_cold) and 2.31 uA (ff_hot) at 1.25 V, and at -10 dBm 5.45 uA (tt), 5.61 uA (ss_cold) and
   3.41 uA (ff_hot) at 1.2247 V. This is the present design. It meets the -14 dBm budget at every corner
   with 26 % to spare at ss_cold, and misses only ff_hot at -10 dBm. Two further variants with longer
   upper devices (XM10 and XM11 at l = 0.18 um, and XM10 at 0.18 um with XM11 at 0.22 um) raised ff_hot,
   -10 dBm only to 3.72 uA while ss_cold, -14 dBm fell to 0.80 and 0.48 uA.

5. The drawn core. The first extraction gave only 1.15 uA at ss_cold, -14 dBm with the match retuned
   (112 nH), against 1.83 uA on the schematic. With rf driven by an ideal 0.55 V sine, removing the
   extracted couplings from the netlist one class at a time showed where it went: the three-node gate
   couplings (n1-n4, n2-n5, n3-n6) cost most, then the couplings between neighbours (see "Rectifier
   layout"). Larger even pump capacitors hold the even nodes still against that coupled swing. On the
   first extraction, even capacitors of 10, 12, 14, 16 and 18 um gave 1.15, 1.53, 1.80, 2.04 and 2.20 uA
   at ss_cold, -14 dBm, but -10 dBm fell at tt and ff_hot. After the rewiring, with the match retuned for
   each (scratch runs of the core behind the match, 4,000 held cycles):

   .. list-table::
      :header-rows: 1

      * - Even caps, match
        - tt -14 dBm
        - ss_cold -14 dBm
        - ff_hot -14 dBm
        - tt -10 dBm
        - ss_cold -10 dBm
        - ff_hot -10 dBm
      * - 10 um, 120 nH
        - 3.03
        - 1.48
        - 2.29
        - 5.51
        - 5.59
        - 3.62
      * - 11 um, 119 nH
        - 3.13
        - 1.62
        - 2.16
        - 5.35
        - 5.55
        - 3.38
      * - 12 um, 118 nH
        - 3.18
        - 1.83
        - 1.97
        - 5.15
        - 5.44
        - 3.14
      * - 14 um, 114 nH
        - 3.12
        - 2.12
        - about 1.75
        - 5.01
        - about 5.3
        - about 2.7

   Currents are in uA at 1.25 V (-14 dBm) and 1.2247 V (-10 dBm). The rows need about 1.46 uA and 5.1 uA
   with the monitor. We chose 11 um, which keeps 11 % over the -14 dBm need at ss_cold and 5 % over the
   -10 dBm need at tt.

The loss breakdown (``make loss``, extracted core of the present design, 20 cycles after 3,000 held
cycles) shows where the available power goes at the two corners. Channel loss is the mean of the channel
current times the drop from node k-1 to node k, and junction loss is that of every diffusion to its bulk.
The split fingers of the extraction are summed by stage.

.. list-table::
   :header-rows: 1

   * - Power (uW)
     - ss_cold, -14 dBm, 1.25 V
     - ff_hot, -10 dBm, 1.2247 V
   * - available
     - 39.81
     - 100.0
   * - reflected
     - 4.28
     - 16.39
   * - inductor (Q of 30)
     - 8.39
     - 16.60
   * - received by the core
     - 27.13
     - 66.99
   * - channel loss, NMOS XM1 to XM3
     - 7.47
     - 7.49
   * - channel loss, PMOS XM4 to XM12
     - 17.71
     - 47.92
   * - junction loss, all devices
     - 0.00
     - 7.11
   * - output
     - 2.11
     - 4.19
   * - not accounted (integration)
     - -0.15
     - 0.28

At ss_cold every device conducts forward and the loss is spread over the chain (XM6 4.64 uW, XM1
3.63 uW, XM7 3.22 uW). Reverse charge is 0.5 to 5.8 fC a cycle against 1.84 fC delivered. The
channel loss is the forward drop of slow devices, so the current is set by the upper devices' width.
At ff_hot the loss sits in the two top compensated devices. XM11 moves 20.3 fC forward and 15.7 fC back
a cycle (14.6 uW) and XM10 14.6 fC forward and 8.7 fC back (11.3 uW), against 3.7 fC delivered. Their
gates (n6, n7) sit four nodes below their drains, and at ff and 70 C that offset plus the -10 dBm swing
holds them above threshold in the reverse phase. The junctions lose another 7.1 uW, mostly in XM4
(2.7 uW), whose gate is on ground. With the drains outer, finding T6 of the design review put about
18 uW in the junctions at the same condition. The match, tuned at -14 dBm, reflects 16 % of the
available power at -10 dBm, where the core's input resistance is lower.

The breakdown makes the trade plain. Everything that cuts the reverse charge of XM10 and XM11 at ff_hot
(longer or narrower devices) cuts their forward current at ss_cold, where those same devices set the
output. The even capacitors trade the same way (attempt 5). The best ff_hot, -10 dBm figure among sizings
that keep the -14 dBm rows at every corner is 3.62 uA on the drawn core (10 um even caps), 6.6 % conversion
of the received power against the 8.4 % the row needs, and the present design gives 3.38 uA. The level-3
compensation and the device types are fixed. We therefore hold eff_m10dbm_250k at ff_hot as unmet with its
best figure, and keep the present sizes for the main figure at every corner.

Bias and reference
------------------

- **DIBL in the beta multiplier.** VREF moved 14 mV and the bias current 20 % for VOUT from 1.0 to
  1.95 V, because the Early voltage was only about 12 V even at L = 8 um. We cascoded the core (an lvt
  NMOS cascode under n1, PMOS cascodes on the core and every output, a wide-swing diode), which brought
  the change down to 1 mV.
- **Mirror headroom.** Regular pfet_01v8 mirrors need about 0.85 V of VSG at 15 nA, so they fail at
  0.9 V. The mirrors are pfet_01v8_lvt (0.37 V at tt, 0.45 V at ss_cold).
- **Model bins.** Devices longer than about 20 um have no model ("could not find a valid modelname"), so
  long devices are stacks of devices of at most 20 um.
- **Reference intercept.** With the temperature coefficient set to -0.1 mV/K, a W/L = 0.021 diode gave
  only 0.672 V. The intercept depends on the diode length, so we chose L = 8.4 um (0.701 V at
  -0.098 mV/K, tt).
- **Leakage-only start-up.** A start-up that relied on leakage never started within 12 ms: with no
  current, the cascode gate sits near VOUT, the cascodes are off and the loop gain is below one. It was
  replaced by an inverter that senses n1 and injects from VOUT into the core.
- **Start-up too slow at ss_cold (open).** The inverter's pull-up is a stack of long pfet_01v8 devices,
  which give only picoamps at 0.9 V and 0 C, so on the 10 ms ramp the bias has not started
  (bias_start, ss_cold: 0.001 nA). On a 10 s ramp it starts at VOUT = 0.50 V (bias_start_slow, ss_cold:
  12.5 nA) and after a sag to 0.3 V it restarts (12.5 nA). Attempts so far:

  1. Stack of six long pfet_01v8 devices as the pull-up: starts at tt (at VOUT = 1.30 V) and ff_hot,
     not at ss_cold.
  2. Off-state leakage of a short pfet_01v8_lvt (W = 4 um, L = 0.35 um) as the pull-up: still 0.001 nA
     at ss_cold, and the leak kept the injector on at ff_hot (627 nA from the supply). Reverted.
- **Start-up now works at DC.** The pull-up was replaced: while the core is off, the start-up node follows
  VOUT through a 0.5 pF MIM capacitor on fast edges and through the off-state leak of a long
  pfet_01v8_lvt on slow ramps, and it pulls both mirror gates (p1 and the cascode bias vcp) to ground.
  Injecting into n1 alone started late at ss_cold because vcp stayed near VOUT and kept the cascodes off.
  A w = 0.42, l = 20 um pull-down stopped the ss_cold transient ("timestep too small"), so it is l = 8 um.
  bias_start now gives 15.0, 12.5 and 19.0 nA at tt, ss_cold and ff_hot, and the start-up draws 1.5 pA
  at tt and 0.34 nA at ff_hot once running.

Power-good comparator
---------------------

- **ngspice crash.** Any ``.ic`` in a transient with pg_comp made ngspice-45 exit with a segmentation
  fault. ``.option rshunt=1e12`` avoids it, so every bench that holds the monitor sets it.
- **Logic leakage.** pfet_01v8 at L = 0.15 um leaks 28 nA/um at ff_hot, and pg_comp drew 62 nA there.
  Every logic PMOS is L = 0.35 um.
- **Ramp lag.** With a 2 ms ramp the untrimmed trip read 7.8 mV high, because the first stage slews about
  0.4 V on nanoamps. The gain-stage gate was shrunk and the benches ramp at 20 V/s.
- **State before the bias starts.** The comparator output floated to 0.6 V and PG glitched to 0.3 V on a
  fast rise. A ``waiting`` inverter drives a clear pull-down, and pg_bar is coupled to VOUT.
- **Ready delay.** The delay that holds PG low until VREF has settled was 140 us at ff_hot against VREF
  settling 106 us after the bias starts, so its capacitor was raised from 1.8 to 3.2 pF (about 315 us at
  tt).
- **Comparator delay.** The comparator answers a 5 mV overdrive in about 10 us at tt, which is why the
  whole-harvester bench releases the storage for up to 8,000 cycles after its 3,000-cycle hold.

Cross-coupled hysteresis
~~~~~~~~~~~~~~~~~~~~~~~~

The comparator's hysteresis comes from its load. Each input drain carries a diode pair (two units) and a
cross pair (five units, gates on the other drain), all lvt PMOS of w = 0.42 um, l = 8 um. The latch
flips when one side carries 2.5 times the other, and the input pair is in weak inversion, so the trips
sit nVt ln 2.5 either side of VREF. The gain stage has four load units against one 3.75 nA mirror unit,
so it still outruns its pull-down when the losing diode carries only I/3.5 just before the falling trip.
Three designs were tried:

1. lvt PMOS loads of the mirror's size (w = 2 um, l = 4 um). The input hysteresis fell to 7 to 17 mV at
   ff_hot, because the cross devices leave saturation when the diode's VSG is near 0.2 V or below. The
   other corners were not recorded.
2. Regular pfet_01v8 loads. The hysteresis fell to 19 mV at ss_cold and 0.95 V, because a regular
   diode needs about 0.9 V of VSG there and the input pair runs out of headroom. The other corners were
   not recorded. Both earlier designs were replaced by extra input fingers (six against four) switched
   onto the losing side by the output.
3. lvt loads with a narrow, long unit (the present design). At 7.5 nA a unit has a VSG of 0.47 V (tt),
   0.62 V (ss_cold) and 0.29 V (ff_hot) in a scratch operating point. In a copy of pg_ramp that saves the
   comparator's drains, the on-side diode of the trimmed part sits at 0.229 V just before the falling
   trip at ff_hot (7.7 Vt, so the cross devices stay saturated) and at 0.538 V at ss_cold. At 0.95 V,
   ss_cold, the reference-side drain sits 134 mV above the tail, so the input pair is still saturated and
   PG stays low (pg_range at ss_cold). pg_trim with 30 samples, schematic:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Trimmed rise (V)
        - Hysteresis (mV)
        - Untrimmed sigma (mV)
      * - tt
        - 1.186 to 1.214
        - 83.6 to 112.2
        - 27.9
      * - ss_cold
        - 1.192 to 1.216
        - 71.2 to 99.9
        - 28.7
      * - ff_hot
        - 1.175 to 1.202
        - 74.3 to 102.2
        - 26.9

The hysteresis is no longer quite PTAT. ``make trim-temperature`` (tt, nominal) gives 91.8, 102.0 and
108.7 mV for code 8 at 0, 27 and 70 C, against 118 mV for a PTAT 102 mV at 70 C, so the half-hysteresis
at 70 C is about 5 mV short of what VREF's temperature coefficient was set to cancel. The trimmed rise of
code 8 moves from 1.2129 V at 27 C to 1.2181 V at 0 C and 1.2087 V at 70 C, inside the 12 mV drift line
of the trim budget, and the lowest sampled rise at ff_hot is 1.175 V. The mismatch of the small load
units doubles the hysteresis spread (sigma 6 mV against 3 mV with switched fingers).

Because the whole trip scale sits 1.2 % lower at ff_hot, trim_range at ff_hot gives a 395.3 mV span
(the switched-finger comparator gave 399.9 mV there), and at ss_cold the largest step is 28.83 mV (28.84 mV
before). The locked trim rows are judged at tt only, where they give 410.5 mV and 27.65 mV.

Brown-out re-arm
~~~~~~~~~~~~~~~~

With the ready delay armed only by a lost bias, PG latched high after a sag: the bias keeps running at
0.5 V, VREF follows VOUT down and lags it on the return, while the sub-tap follows VOUT at once. pg_sag
on the switched-finger pg_comp without the re-arm gave a highest PG/VOUT of about 1.0 below the trip after
the sags to 0.3, 0.5 and 0.7 V at tt, to 0.3 and 0.5 V at ss_cold, and to 0.5 and 0.7 V at ff_hot
(0.16 after 0.3 V), schematic.

The delay now re-arms from a second comparator that holds VREF against sub-tap t0. Its output (low) is
asserted below about 0.95 V at tt, 0.98 V at ss_cold and 0.92 V at ff_hot (a slow scratch ramp from 1.5 V
to 0.3 V). VREF is then still within 0.8 mV of its value at 1.19 V, and the code-0 rising threshold lies
about 40 mV higher. In a sag to 0.3 V the logic has about 0.3 V of gate drive, too little to empty the
3.2 pF delay capacitor (an lvt device of W/L = 2 carries 0.3 nA at ss_cold). low therefore empties a
150 fF stretch capacitor instead, and its detector (hold) keeps the delay capacitor discharged for about
30 us after VOUT has returned, with the full supply on the gate. low and hold also clamp PG directly, because
at 0.3 V the output logic floats. Without the clamp PG followed VOUT up to 0.7 V during the return from
0.3 V at tt, and reached 0.28 of VOUT at ss_cold. Of the two triggers that the plan allows we use VREF's
regulation, and the bias current is not compared with a fraction of its nominal value. A collapsed bias
still raises unbiased and empties the delay as before.

pg_sag drives VOUT through 5 kOhm with 20 us edges. PG starts high at 20 mV above the trimmed rising trip,
VOUT sags to each level for 100 us, returns to 10 mV below the trip for 800 us and then ramps to 20 mV above
it. The bench fails if ready is still low when the ramp starts. Figures, schematic, nominal:

.. list-table::
   :header-rows: 1

   * - Corner
     - Highest PG/VOUT held below the trip
     - Lowest PG/VOUT after the ramp
     - Ready delay after the return (us)
   * - tt
     - 1.8e-3 (sag to 0.3 V)
     - 0.9997
     - 316 to 331 (no re-arm at 0.97 V)
   * - ss_cold
     - 1.2e-2 (sag to 0.3 V)
     - 0.9996
     - 504 to 523
   * - ff_hot
     - 3.4e-4 (sag to 0.3 V)
     - 1.0000
     - 179 to 185 (no re-arm at 0.92 and 0.97 V)

Where no re-arm occurs the sag stays above the brown-out trip, VREF is regulated and the comparator alone
keeps PG low. During the 20 us fall PG follows VOUT down until the comparator answers, which is outside
the judged window.

A shorter dwell of 10 us (scratch copy of the deck) still re-arms the delay after sags to 0.3 and 0.5 V at
tt and ss_cold. At ss_cold the return from 0.3 V then starts with PG at 67 mV on a 0.30 V supply (0.22 of
VOUT), because the lvt clamps have only 0.2 to 0.3 V of gate drive and PG has not finished falling from
the 20 us fall. PG is below 1 mV from 84 us on.

The rows carry no mismatch samples. A ``signoff sim`` of pg_sag with six samples a corner, through a
configuration that adds samples to the two rows, met both at every corner: the highest PG/VOUT held
below the trip was 0.037 (ss_cold) and the lowest after the ramp 0.9995 (tt), schematic.

Ready on a settled reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 3.2 pF ready delay (320 us at tt, 504 us at ss_cold) is replaced. A buffer drives VREF onto its
unfiltered copy (vcopy) while the signal boosting is high. Its input pair has three reference units
against one copy unit and its boost mirror four units, so it sources up to 120 nA while VREF is far
below the copy and settles about 10 mV above it. The copy-side current is compared with six mirror units,
and twice that current with one unit, which tells whether VREF is more than about 75 mV below the copy
(behind) or 55 mV above it. A small timer capacitor (settle, 60 fF) charges while VREF agrees and is emptied while VREF is behind,
the bias is off or the brown-out stretch runs. Once it trips, boosting falls and the buffer stops, which
also holds behind low, so the state latches. A second timer (0.2 pF) then lets VREF relax to its own
level before ready asserts. The agreement is tested while the buffer forces VREF onto the copy, so the
string and mirror mismatch between VREF and the copy (14 mV sigma, see below) cannot stop ready from
firing; it only sets how far VREF moves after the buffer stops.

Failures met on the way:

- **Copy overshoot.** On a 10 us supply ramp the bias start-up drives vcopy to 1.2 V for about 20 us, and
  the buffer follows. The first detector looked only for VREF behind the copy, so it would have ended the
  buffer with VREF 0.3 V high. The second sink (VREF ahead) now stops the settle charge.
- **Leakage into VREF.** At ff_hot the four idle boost units leak 0.18 nA each, which held VREF 8.2 mV above
  the copy. An lvt NMOS switch (XFSPASS, gate boosting) now sits between the mirror and VREF.
- **Sink without boost.** When boosting fell, the boost mirror stopped before the tail switch, and the
  reference side pulled 30 nA out of VREF for a microsecond (VREF fell 15 mV at ss_cold). The reference
  devices now drain into the switched node as well.
- **Buffer ended on a moving copy.** After a sag to 0.3 V at ff_hot the buffer stopped about 5 us after
  agreement while vcopy was still rising from the bias restart; ready came with VREF 8 mV low, and PG
  rose 10 mV below the rising trip (pg_sag, sag_pg_low 1.01). settle was raised from 18 to 60 fF, so the
  buffer runs about 15 us.
- **Operating point.** At ss_cold the operating point of pg_sag failed and left the stretch node at
  0.44 V, so ready restarted from t = 0 and PG was low when the sag began. pg_sag, pg_range, iq and the
  harvester holds preset stretch, settle and delay with the comparator. The ramps of pg_trim and
  trim_range start every node at 0 V instead (next item).
- **Lock-up at ss_cold.** With three behind sinks and one level sink, 2 of 30 samples at ss_cold never
  raised PG from dead nodes (samples 16 and 20 of pg_trim; 3 of 40 seeds in a scratch dead start of
  the monitor at 1.30 V with bias, vref and pg_comp extracted). The benches had not shown it because
  every monitor ramp preset the ready chain. Ammeters in the scratch deck at ss_cold showed why. At the
  buffer's balance the copy-side current is a fifth of the tail, nominally 0.53 of the three sinks, but
  the three w = 1 um sinks at about 0.4 V carried only 2.0 to 2.7 times the single unit at 1.26 V (DIBL
  and mismatch), and the tail 8.1 to 10.9 units. The sense current then equalled the sinks (0.98 to
  1.03), behind sat at 0.42 to 0.65 V, and XBEHIND drained what XCHSETTLE delivered. Nothing
  regenerated. When settle reached KILLN's threshold, boosting dipped (1.13 V in sample 16), XFSPASS
  let VREF relax toward its own lower level, and behind rose and emptied settle again. behind now has six
  sinks and level two sense units, so each threshold lies a current ratio of three or more from the
  balance. In the same scratch dead start behind stays below 20 mV while settle charges, and ready asserts on
  every seed: 100 at ss and 0 C, 40 at ss and 70 C, 60 at tt, 60 at ff and 70 C, and 20 at fs and
  70 C. The slowest takes 232 us, at ss and 0 C. ``signoff sim`` of pg_trim (30 samples a corner, bias,
  vref and pg_comp extracted) failed samples 16 and 20 at ss_cold before the change. After it, every
  sample at every corner raises PG from dead nodes (dead_pg at least 0.9999, PG 83 to 252 us after
  VOUT starts), and the trimmed rises lie between 1.174 and 1.213 V with 91.7 to 120.8 mV of hysteresis.
- **Bias-loss detector at fs and 70 C.** The nominal part also never became ready at fs, 70 C (1.30 and
  1.95 V). There unbiased stayed at 1.19 V because XLEAK, then w = 1, l = 1 um, leaked 5.0 nA against the
  5.0 nA of XSINKU, and the fast lvt PMOS of fs leaks 7 nA at w = 1, l = 1 um and 70 C, against 2 nA at ff.
  XLEAK is now w = 0.42, l = 2 um (0.8 nA there). Ready asserts at fs and sf, 0 and 70 C, at 1.30 and 1.95 V.

Mismatch of VREF against its copy (operating point, 60 fixed seeds, scratch deck of bias and vref) is
14 mV sigma at every corner, from 6.8 % sigma between the w = 2, l = 8 um mirror legs XMP3 and XMP6 and
5 mV from the two diodes. A 2 x 2 series-parallel stack for each leg would bring it to 8 mV; bias and vref
are unchanged, because the buffer makes ready independent of this offset.

Ready after a dead-start-like supply ramp (0 to 1.3 V in 30 us, schematic, nominal) asserts about
55 us after the bias starts at tt, 90 us at ss_cold and 40 us at ff_hot, with VREF within 10 mV of its
settled value. After a sag in pg_sag it runs again in 38 to 51 us (tt), 75 to 92 us (ss_cold) and 10 to
30 us (ff_hot).

Fast fall
~~~~~~~~~

A harvested sag (the RF leaves a -14 dBm harvester into 1 MOhm with cstore alone) falls about 20 mV/us
through the falling trip. Two delays made PG 11 us late. The tap lags VOUT by about 40 mV at the tap on
such an edge (about 24 mV in the string and the rest in the trim tree, whose transmission gates conduct
weakly at 1.1 V), and the 15 nA latch needs several microseconds to flip once the tap has crossed.

- **Tap lead.** XCLEAD (120 fF, VOUT to selected) makes the tap follow a fast edge at about its divider
  ratio. At 150 fF the tap led VOUT by 2 us at tt and ss_cold; 120 fF is the compromise with ff_hot, where
  the trim tree conducts well and the string lag remains.
- **Extra tail.** A small pair copies the comparator's input. While the comparator reads above and the
  tap falls below VREF, its reference side, mirrored about 90 times, adds up to about 200 nA to the
  comparator tail (XTAILF0 to XTAILF2), and XGAINF speeds the gain stage. In the PG-low state and on the
  rising side it is off, so a dead start does not pay for it.

Attempts, block bench at 20 mV/us (VOUT at PG fall below the trimmed falling trip, scratch):

1. Extra tail of about 40 nA, no lead: 170 mV (tt), 210 mV (ss_cold), 98 mV (ff_hot). The comparator
   flipped about 6 mV past its static trip, so the tap lag dominated.
2. Lead of 70 to 150 fF, tail 100 nA: 96 to 20 mV (tt), 104 to 28 mV (ss_cold), 82 to 46 mV (ff_hot);
   the comparator alone took 2.5 to 3.7 us.
3. Tail up to 200 nA with the aux pair offset by 25 mV, lead 120 fF (present design): 6 mV, 8 mV and
   36 mV; a third extra-tail device then met the row on the harvester at ff_hot.

Two side effects were found and mended. Switching the aux pair's tail with above kicked the tap through
its gate and, since selected is a GOhm node at ss_cold, moved the code-7 trip by 6.7 mV for milliseconds
(trim_step 34.9 mV at ss_cold); the pair now stays biased and only its mirror is switched. At l = 1 um
the aux mirror's DIBL leakage, 38 times over, added 100 nA at ff_hot; it is l = 4 um.

Figures of pg_fall (harvester, extracted core, 30,000 cycles after a 3,000-cycle hold, about 110 s of
CPU a corner) and pg_fall_rate (monitor on a supply through 100 Ohm, ``signoff sim
benches/pg_fall_rate.toml``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - pg_fall: VOUT at PG fall less the falling trip (mV)
     - -18.2
     - -22.9
     - -49.4
   * - pg_fall: VOUT when ready falls on the brown-out (V)
     - 0.843
     - 0.871
     - 0.819
   * - pg_fall_rate: PG delay at 1, 5, 20, 50 mV/us (us)
     - 1.17, 0.56, 0.64, 1.49
     - -4.40, -1.17, 1.10, 2.50
     - 4.85, 3.62, 1.90, 1.52
   * - pg_fall_rate: PG delay on a rise at 1, 5, 20, 50 mV/us (us)
     - 14.7, 7.7, 4.5, 3.8
     - 14.1, 8.8, 6.0, 5.4
     - 12.0, 8.0, 4.7, 3.5

A negative delay at ss_cold is the lead: at slow rates the tree barely conducts there and the tap follows
the capacitive ratio, so PG falls a few millivolts early. PG never rises early on a fast rise.

**The fall on the drawn pg_comp (open).** Once pg_comp was drawn and bukwell's benches simulated its
extraction, pg_fall missed by far: PG fell at 0.885 V at tt, 216 mV below the falling trip (``signoff
sim`` of pg_fall, bias, vref and pg_comp extracted), about where the brown-out detector fires, and the
recovery run of pg_rearm at tt fell at the same point. The extraction adds 30 fF from selected to gnd,
9.8 fF to vout and about 30 fF to other nets, so the lead's share fell from about 0.55 to 0.45.

4. Lead raised to 180 fF for the extracted node (attempt 4): pg_fall on the extraction gave -191 mV (tt),
   -269 mV (ss_cold) and -150 mV (ff_hot), and a block run at 20 mV/us on the extraction at tt still put
   PG 8.4 us late, while the same lead on the schematic made PG fall 7 us early at 1 mV/us. So the tap's
   share is not the main loss on the drawn cell. The lead went back to 120 fF. The cause is not traced;
   one candidate is the extra tail's gate (ff_gate), which a single 3.75 nA unit charges through XFFM and
   which carries the gates of XTAILF0 to XTAILF2 and their wiring. The row stands in ``signoff/pending``
   with the figures of the CI run named in the README.

The brown-out comparator now compares t0 with vcopy and runs four times its former current (15 nA tail
and pull-down), and low enters the ready NOR directly. On a V-shaped supply sag at 20 mV/us down and
25 mV/us up it fires at every corner for a sag to 0.85 V, and at ss_cold for 0.90 V, but not at tt or
ff_hot for 0.90 V, where t0 lags VOUT by about 25 mV in the string.

The recovery after the sag (pg_rearm, ``benches/pg_rearm.toml``, outside CI) needs -14 dBm to lift cstore
from 0.85 V past the rising trip. In an earlier run of the same deck at tt (before the brown-out comparator
was strengthened) VOUT bottomed at 0.829 V, ready fell at the bottom and stayed low, and PG stayed below
1e-3 of VOUT up to the 63,000-cycle cap at VOUT 1.139 V, climbing about 6 mV/us; that run took 1,210 s of
CPU. A complete run needs about 90,000 cycles at tt and several times that at ss_cold.

With the final cell the recovery at tt (``signoff sim benches/pg_rearm.toml pg_rearm --corner tt``, bias,
vref and pg_comp drawn, 3,887 CPU seconds) ran 114,360 cycles: VOUT bottomed at 0.828 V, ready fell, and
PG stayed at most 0.1 of VOUT until VOUT had passed the rising trip and ready had run again, 90 us after
the RF returned; PG then rose to 0.90 of VOUT, where the run stops (rows pg_fall_rearm and
pg_fall_return met). That run's highest PG/VOUT in the hold read 0.0995, because the hold then started at
PG's own falling edge; ``measure.rearm`` now starts it when ready falls, and the run was not repeated.
ss_cold and ff_hot were not run.

Trim at every corner
~~~~~~~~~~~~~~~~~~~~

The locked trim rows were judged at tt only. Run at every corner (``signoff sim`` of trim_range on the
schematic divider, before this change), the uniform table of 27.33 mV steps gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Span (mV)
     - Largest step (mV)
     - Steps from code 0 up (mV)
   * - tt
     - 410.6
     - 27.63
     - 27.5 to 27.6 up to code 8, then 27.0 to 27.4
   * - ss_cold
     - 422.6
     - 28.81
     - 28.6 to 28.8 up to code 8, then 26.9 to 28.3
   * - ff_hot
     - 395.4
     - 26.52
     - 26.2 to 26.5 throughout

The whole trip scale follows VREF, which moves with process: an operating point of bias and vref at
1.3 V gives 0.7007 V at tt, 0.7263 V at ss_cold and 0.6774 V at ff_hot. The I R part of VREF is PTAT
(0.145, 0.132 and 0.166 V), so the spread is the diode's threshold, about +-20 mV of process on top of its
drift with temperature. Measured on ramps that start from dead nodes, each step at ss_cold is 1.9 to
3.3 % above its nominal, at tt 0.5 to 0.9 % below it, and at ff_hot 4.0 to 4.6 % below it.

Any table of 16 codes is bound by these ratios. Each ff_hot step is 0.926 to 0.940 of the same step at
ss_cold, so with every ss_cold step at exactly 28 mV the ff_hot span reaches at most 391.7 mV, and span and
step cannot both hold at ss_cold and ff_hot while VREF spreads by this much. A reference with less process
spread would be the cure.

- **Attempt 1 (the first table).** Uniform 27.33 mV steps: met at tt, step 28.81 mV at ss_cold, span
  395.4 mV at ff_hot.
- **Uniform steps of 26 mV for a span of 430 mV.** Not built: 16 codes with steps of 26 mV span 390 mV,
  and a span of 430 mV needs an average step of 28.7 mV, so no table has both.
- **Attempt 2.** Steps narrowed below code 8 and widened above it, each chosen from the
  measured ratio at ss_cold and tt so that it lands at 27.8 mV on the worse of the two
  (``model/bukwell/trim.py``). trim_range, schematic divider: tt 405.3 mV span and 27.80 mV largest step,
  ss_cold 417.2 mV and 27.90 mV, ff_hot 390.1 mV and 27.00 mV. Everything holds but the span at ff_hot.

With the pg_comp of that revision (its ramps then started the ready chain settled) trim_range on the schematic divider
gives tt 403.8 mV and 27.61 mV, ss_cold 415.5 mV and 27.92 mV, ff_hot 388.6 mV and 26.83 mV
(``signoff sim signoff/blocks.toml trim_range``, bias, vref and pg_comp drawn). One run at ss_cold before
that preset read a step of 32.8 mV (code 10 to 11), from a ready chain left halfway by the operating point.

- **Attempt 3 (the present table).** Once trim_range started from dead nodes, the step from code 10 to 11
  at ss_cold read 28.57 mV on the table of attempt 2 (the first ``.ci/run`` of the fast-start repair). The
  preset decks had carried ``.option rshunt=1e12`` against an ngspice crash on ``.ic``. At ss_cold the
  trim tree's switches are both off at the upper codes, so the tree nodes are GOhm nodes, and 1 TOhm on
  each pulled the selected tap 6.6 mV below its sub-tap. With the option added to the dead-start deck the
  code 10 and 11 trips return to the preset values (1.3095 and 1.3372 V against 1.3032 and 1.3318 V), so
  attempt 2 had been tuned on that load. The steps are now chosen from the dead-start ratios to land at
  27.75 mV on the worse of ss_cold and tt. trim_range (``signoff sim signoff/blocks.toml trim_range``,
  schematic divider, bias, vref and pg_comp drawn) gives tt 403.5 mV span and 27.10 mV largest step,
  ss_cold 416.3 mV and 27.87 mV, ff_hot 388.2 mV and 26.08 mV. Everything holds but the span at ff_hot.
  The other monitor and harvester decks still carry the option, so at ss_cold their trips at the upper
  codes can read up to about 6 mV high.

Limiter
-------

- **Five-transistor amplifier rejected.** Its output falls only to the tail voltage (about 0.2 V), too high
  for the shunt's leakage limit, so the amplifier has a mirrored output stage that reaches ground.
- **Phase margin 11 to 20 degrees.** With a gate leak that tracked the shunt, the replica tail's positive
  feedback cancelled the gate conductance and the amplifier gain became very large. A stronger leak,
  switched on by the bias, raised the margin at tt to about 50 degrees.
- **Leakage at ff_hot.** The off-leakage of a short lvt PMOS matched the idle pull-down and held the gate at
  0.35 V (1.7 uA in the shunt). The PMOS are now L = 1 um (0.1 nA).
- **Clamp 100 mV high.** Drain-voltage and narrow-width effects in 4:1 mirrors; every mirror is now built
  from w = 1 um unit devices.
- **ss_cold operating point.** The nfet l = 20 um model bin fails near zero bias at ss, so the long leak is
  two stacked l = 10 um devices.
- **Lead coupling in transients.** ``.ic v(vout)`` broke the floating gate node, so block benches hold VOUT
  through a switch and release it instead.
- **Enable on a bias node.** The strong leak was switched by four 256 um NMOS whose gates sat on ilim, about
  4.6 pF on a 15 nA node, so the enable took hundreds of microseconds to follow the bias. The limiter now
  derives a logic-level enable: a copy of the tail mirror (XNS) pulls node run low once the bias runs,
  an off lvt PMOS leak and a 50 fF capacitor to VOUT hold run high while it does not, and an inverter
  drives en, the gate of a 2 um switch, between ground and VOUT. With run low the sense device sits in
  triode and draws only the leak. In a scratch DC sweep en equals VOUT at every corner, the shunt carries
  14, 11 and 82 pA at 1.30 V (tt, ss_cold, ff_hot), and a dead tag fed 200 uA keeps en below 0.12 V while
  the lead capacitor lifts the gate to 0.6 to 0.7 V within 0.5 us.
- **Clamp spread from the pull-down mirror.** With every mirror unit at w = 1 um and the pull-down at
  l = 0.15 um, 30 mismatch samples of the clamp at 100 uA spread over 1.666 to 1.917 V at tt (sigma
  63 mV) and 1.786 to 2.007 V at ss_cold, six samples above 1.95 V. The pull-down mirror (XM7 into the
  four XM8 units, fed by one PMOS unit) carried most of it, because a short device in weak inversion
  mismatches by tens of percent. At l = 1 um the spread at ss_cold fell to 1.813 to 1.955 V (sigma
  38 mV). The lower output conductance costs phase margin (least margin at ss_cold 52.4 to 49.6 degrees).
  PMOS mirror units at l = 2 um as well took the ss_cold margin to 40.7 degrees, and two units in the
  idle branch left the spread unchanged (sigma 41 mV), so both were rejected.
- **Clamp at ss_cold.** In the lim_clamp run of this revision (30 samples, schematic) the clamp
  at 100 uA lies between 1.696 and 1.848 V at tt, 1.779 and 1.953 V at ss_cold, and 1.622 and 1.766 V at
  ff_hot, so one ss_cold sample is 3 mV above the row. A run of the same bench that also printed VREF
  gave, over its 30 ss_cold samples, a sigma of 12.4 mV for VREF and of 14.2 mV for TAP_LIM minus VREF,
  each multiplied by 2.43 at VOUT. The limiter is not
  trimmed, so the reference's spread reaches the clamp in full, and the nominal clamp at 100 uA is already
  1.873 V at ss_cold because of the load regulation (1.755 V at 5 nA).
- **Clamp yield at ss_cold (open).** Regenerating the divider for the trim table of attempt 3 (Trim at
  every corner) left it with 199 resistors instead of 200, so every limiter device took the mismatch draw
  of its neighbour. Sample 30 then settled at 1.980 V at ss_cold (lim_clamp, 100 uA, schematic limiter
  and divider), against 1.910 V before, and it is the highest sample at tt (1.866 V) and ff_hot (1.771 V)
  as well. The nominal clamp is unchanged (1.8686 V at ss_cold with either divider). Over the 30 ss_cold
  samples the mean is 1.874 V and the sigma 41 mV, so 1.95 V lies only 1.9 sigma above the mean, and the
  earlier 30 samples passed by their draws. The clamp target cannot move down to make room. The shunt
  already reaches 1 nA at 1.617 V at tt and 1.472 V at ff_hot (rect_step_fade), 28 mV above where
  -14 dBm settles at tt (1.589 V). The cure is less spread, most of which is VREF's (12.4 mV sigma,
  times 2.43 at VOUT, from the bias mirror legs), and it stands in ``signoff/pending``.
- **Clamp bench false state.** An operating point of 100 uA into VOUT from a current source (1 MOhm in
  parallel, or 11.8 V behind 100 kOhm) settled at 13.5 V or 9.9 V with the shunt gate at zero. A
  transient from a held 1.70 V settled too slowly, moving about 1 mV in the last 8 us of a 40 us run at
  ss_cold. lim_clamp therefore holds VOUT with a bench source and bisects to where that source carries
  no current, which is the settled VOUT of the current-fed node.
- **Fast rise.** With 200 uA ramped into cstore in 1 us (lim_rise, ``make limiter-fast-rise``)
  VOUT peaked at 2.085 V at tt, 2.156 V at ss_cold and 1.983 V at ff_hot from a 1.50 V start, and at
  1.925, 2.321 and 1.719 V from a 1.70 V start. The gate rose only through the lead capacitor, which passes
  about 0.94 of the VOUT step, while the amplifier's pull-up was bounded by the 30 nA tail until the
  replica lifted it, so VOUT had to climb about 0.6 V above the point where the gate idles. The tail
  mirror now takes its gate from a node (kick) tied to ilim through 2 MOhm and to VOUT through 0.5 pF.
  A fast rise lifts kick, the tail grows exponentially, and the large error steers it to the pull-up,
  while near balance the extra current is common to both sides and leaves the loop almost unchanged.
  The peaks are now 1.955 V at tt (from 1.50 V), 2.140 V at ss_cold (from 1.70 V) and 1.892 V at ff_hot
  (from 1.50 V). The kicked tail devices are long (l = 4 um) and reach their square-law ceiling of a
  few microamps, so a further step needs a drive that is off at idle. A gate-side kick from a PMOS
  diode and 0.5 pF to ground was tried first and gained only 20 mV, because it needs a full VSG of VOUT
  step before it conducts. limiter_fast_rise stays in the pending list.
- **Loop bench loads and sweep.** lim_loop had its own seven-resistor string and a single NMOS on icmp, and
  started at 1 Hz. A case with 1 uF at 10 uA read 0.895 at -87.5 degrees there, above its pole, and was
  dropped as "below unity", and a supply case with a return ratio of 2e-6 at 179 degrees raised an error.
  The bench now holds the divider, bias, vref, pg_comp with its trim pins and cstore, and sweeps from
  1 mHz, a decade below the lowest pole (1 MOhm with 10 uF). ``phase_margin`` reads sign and size only on
  the low-frequency plateau (phase within 20 degrees of 0 or 180), fails a sweep that starts off it, and
  reports any loop that stays below unity, of either sign, with its gain margin.
- **Dead tag stalled at 0.56 V.** rect_step_dead (extracted core, with the even pump capacitors still
  10 um) ended at tt with VOUT at 0.561 V and the shunt drawing 10.8 uA, all that the rectifier gives
  there. Two effects held the gate up while the bias was off. The lead capacitor drives about 0.5 uA
  into the gate at 0.2 V/us, which the weak leak cannot sink, and VREF stays near 0 V while TAP_LIM
  rises, so the amplifier pulls the gate up with a tail that the replica grows. An lvt pull-down (XPS)
  whose gate is run, which sits at VOUT until the bias runs, now holds the gate low, and in a DC sweep
  the shunt still carries 14, 11 and 76 pA at 1.30 V (tt, ss_cold, ff_hot, schematic).
- **Dead tag clamp follows VREF (open at ff_hot).** Once the bias runs, VREF charges its 2 pF filter
  from 15 nA and takes tens of microseconds to settle, so the clamp sits at 2.43 times a VREF that is
  still rising. In a transient with a 10.5 uA source standing in for the rectifier, VREF was 0.43 V at
  15 us and 0.61 V at 50 us (tt, schematic). In rect_step_dead (extracted core) VOUT rises past the bias
  start, overshoots the momentary clamp and then follows VREF: the peak is 1.044 V at cycle 6,360 at tt
  and 1.194 V at cycle 8,036 at ss_cold, with the shunt carrying 7.9 and 9.2 uA at the end. At ff_hot
  VOUT is still rising with VREF at 12,000 cycles (0.918 V, shunt 3.0 uA), so the clamp has not taken
  the peak there. The peak never approaches 1.95 V, but reaching the 1.70 V clamp within the bench
  needs a reference that settles within about 10 us of the bias start, which the limiter cannot supply.
- **Shunt held on after a fade.** rect_step_fade (extracted core, 10 um even capacitors) still drew
  62.8 nA after 4,000 cycles at 1.688 V (tt). The DC knee was already sharp, with 142 nA at 1.70 V and
  21 pA at 1.60 V (tt, schematic), so the transient held the shunt on. The gate followed VOUT down
  through the lead capacitor, while the amplifier removed the gate's charge with a few nA, because the
  error is small near the clamp and a falling VOUT pulls kick and ilim down through XCK. A release
  detector now compares I2 with 1.5 I1 (TAP_LIM about 14 mV below VREF) and drives an lvt pull-down
  on the gate. At a quarter of the pair currents the detector was too slow (4.4 nA after 8,000 cycles
  at 1.623 V, tt), so it copies the full currents. From the 1.70 V preset, VOUT first overshoots to
  about 1.78 V at 0 dBm and passes 1.67 V, where the DC shunt current is 1 nA at tt, only after about
  4,500 cycles, so the fade cap is now 8,000 cycles. The shunt falls below 1 nA at cycle 7,631 at tt
  and 4,324 at ff_hot, with the least VOUT 511 and 380 mV above the falling trip. At ss_cold the
  clamp lies above the 1.70 V preset and the shunt is below 1 nA from the start (extracted core).
- **Detector against a fast rise.** An unbounded detector pull-down held the gate at ground on a fast rise
  from 1.50 V until VOUT passed the detector threshold, so the lead capacitor could not lift the gate
  early and lim_rise peaked at 2.165, 2.333 and 2.101 V (tt, ss_cold, ff_hot, schematic). The
  pull-down is now bounded by 1 MOhm in its source (about 1.3 uA against the 9.6 uA that a 4 V/us rise
  drives through the lead capacitor), and the dead tag has its own unbounded pull-down on run. A
  smaller kick capacitor (0.2 pF with 5 MOhm) drew less of ilim on a fall but raised the lim_rise peaks
  by 50 to 80 mV, so XCK stays at 0.5 pF.
- **Clamp spread from single mirror units.** The pull-down path copied I2 through one PMOS unit and one
  NMOS unit (1 um2 each) and carried most of the amplifier offset. With four units in each (a 1:1:1
  path), lim_clamp at ss_cold (30 samples, schematic) spans 1.741 to 1.926 V
  instead of 1.779 to 1.953 V. An input pair of w = 8, l = 2 um as well gained only 4 mV more and cut
  the least margin at ss_cold from 49.6 to 45.7 degrees, so the pair stays at w = 4, l = 1 um.
- **Rise at ss_cold (open).** In rect_step_rise at ss_cold (extracted core) VOUT is still rising at
  8,000 cycles (1.898 V, shunt 176 nA), so the clamp has not taken the peak, while tt peaks at 1.854 V
  (cycle 7,064) and ff_hot at 1.782 V (cycle 6,613). In a transient with a 9 uA source standing in for
  the rectifier at ss_cold (schematic), the previous cell peaked at 1.906 V after 9.2 us and this one at
  1.917 V after 10.4 us, so the slow rectifier at ss_cold, not the release detector, sets most of the
  delay.

The figures of this cell at each corner are below. rect_step runs on the extracted core, the other
benches on the schematic. The iq figure at ss_cold is taken at 0.9 V, and at ff_hot the bench's 1.95 V
lies above the clamp, so the shunt draws 7.6 mA there; the row is judged at tt only.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - tt
     - ss_cold
     - ff_hot
   * - rect_step_dead, peak VOUT (cycle)
     - 1.044 V (6,360)
     - 1.194 V (8,036)
     - 0.918 V, still rising at 12,000
   * - rect_step_rise, peak VOUT (cycle)
     - 1.854 V (7,064)
     - 1.898 V, still rising at 8,000
     - 1.782 V (6,613)
   * - rect_step_fade, shunt below 1 nA at cycle
     - 7,631
     - 200
     - 4,324
   * - rect_step_fade, margin above the falling trip
     - 511 mV
     - 641 mV
     - 380 mV
   * - lim_clamp, 30 samples
     - 1.658 to 1.830 V
     - 1.741 to 1.926 V
     - 1.581 to 1.749 V
   * - lim_loop, least margin
     - 60.9 degrees
     - 49.3 degrees
     - 52.3 degrees
   * - iq
     - 237.5 nA
     - 163.3 nA
     - 7.6 mA
   * - lim_rise, peak VOUT
     - 1.962 V
     - 2.149 V
     - 1.905 V

iq at tt rose from 197.2 to 237.5 nA, mostly from the 1:1 pull-down path.

- **Shunt conducts during a dead start.** In rect_step_dead at ff_hot (CI run of revision 93e1722) the
  shunt carries up to 0.7 uA around cycle 2,500, with VOUT near 0.4 V, and lets go again by cycle 3,300,
  before it takes the peak. That is about 7 % of what the chain delivers at 0 dBm, and VOUT keeps rising
  through it. Its cause (the pull-down on the shunt gate releasing before the amplifier is biased is the
  likely one) was not traced, and nothing was changed.
- **Dead tag at ff_hot.** With the gate held low until the bias runs, a dead tag at 0 dBm charges, but
  once the bias runs the clamp sits at 2.43 VREF while VREF still charges its 2 pF filter from 15 nA. At
  ff_hot rect_step_dead (CI run of revision 93e1722) finds a local peak of 0.902 V at 6,180 cycles and
  passes dead_peak on it, while an earlier 12,000-cycle run showed VOUT rising again to 0.928 V with
  VREF. The tag has not reached the 1.70 V clamp by then. A faster VREF start is the fix and is not
  built yet, so the case stands as its own item in ``signoff/pending``.

Dead start
----------

Bench ``dead_start`` (``benches/dead_start.toml``, outside CI) starts every node of the whole harvester at 0 V (uic), drives -14 dBm into 1 MOhm on
the IP's own 50 pF and runs until PG passes 0.9 VOUT, capped at 150,000 RF cycles. It saves VOUT, PG,
VREF, its unfiltered copy, ready, the shunt current, the shunt gate and the eleven stage nodes.

A first run at tt, extracted core, code 8, before VREF had a fast start (100,000 cycles, 59 minutes of one
core, our own run outside signoff), went as follows:

- **0 to 20 us: the chain is dead.** VOUT stays at 3 to 7 mV. The odd nodes, which the pump capacitors tie
  to RF, settle below ground (n1 at -0.15 to -0.2 V, n3 at -0.3 to -0.45 V, n11 at -0.71 V), because their
  diodes to the substrate or to the well rectify the swing downward. The even nodes charge upward through
  the same junctions, n4 from 0.37 to 0.56 V and n6 from -0.06 to 0.25 V. NMOS devices 1 to 3 have their
  gates on n4, n5 and n6, so they stay off until those nodes rise.
- **20 to 25 us: the chain wakes.** n6 reaches 0.94 V by 25 us, the compensated devices turn on in turn,
  and VOUT rises to 0.2 V at 25 us and 0.45 V at 30 us, about 50 mV/us.
- **35 to 57 us: the clamp takes the current.** The bias starts near VOUT = 0.6 V. The unfiltered copy of
  VREF follows within microseconds (0.685 V at 40 us) and even overshoots to 0.868 V at 45 us while the bias
  start-up decays, but VREF charges its 2 pF from 15 nA: 0.07 V at 40 us, 0.29 V at 45 us, 0.40 V at
  57 us. The clamp sits at VOUT = VREF / 0.41, so from 45 us VOUT stalls at 0.91 to 0.93 V with up to
  2.0 uA in the shunt.
- **57 us on: VOUT rides the clamp up.** VOUT climbs at the rate that VREF charges (1.27 V at 80 us,
  1.51 V at 109 us) with 0.3 to 0.9 uA still in the shunt. ready never asserted in the run, so PG stayed
  low to the end.

This is the failure that the review found, and it has two causes: VREF is slow, and the limiter regulates to
wherever VREF stands. The chain's own start of about 20 us, set by the even nodes charging through
junctions until devices 1 to 3 turn on, is no fault of the monitor and no part of the fix.

With VREF's fast start and the ready detector of pg_comp (``signoff sim benches/dead_start.toml
dead_start --corner tt``, bias and vref drawn, pg_comp schematic, this revision), the same dead start at tt
reaches the trimmed rising trip of 1.209 V after 56,850 RF cycles (62 us) and PG rises after 94,275 cycles
(103 us) at VOUT 1.582 V, with PG/VOUT 0.9997 at the end (row dead_start_pg) and at most 0.066 before the
trip (row dead_start_early). VOUT no longer stalls: the clamp follows VREF, which the buffer holds on its
unfiltered copy within microseconds of the bias start. PG comes about 40 us after VOUT passes the trip,
which is the ready detector waiting for VREF to agree with its copy and relax after the bias start-up's
overshoot. The run took 5,568 CPU seconds (93 minutes) on a loaded machine, which is why it stays outside CI.
ss_cold and ff_hot were not run to completion in this revision.

The dead tag at 0 dBm (``rect_step_dead``, now ending only on a settled VREF and clamp) did not finish
within signoff's 30-minute limit for one run at any corner (first attempt), so it moved to
``benches/dead_peak.toml`` with a cap of 80,000 cycles (``make dead-peak``). The bias start-up sets the
length: on a 10 us supply ramp to 1.7 V the unfiltered copy of VREF overshoots to about 1.5 V and comes
within 1 % of its final value only after 39 us at tt, 45 us at ss_cold and 27 us at ff_hot (scratch
transient of bias and vref). The overshoot is the mirror gate p1, which the start-up pulls down and which
recovers through its 1 pF hold capacitor; a 0.25 pF hold capacitor brought tt to 25 us in the same
scratch run, but it was not adopted in this revision, because the hold capacitor also keeps the mirrors
steady on fast VOUT edges and the power-step rows were not rerun with it.

``make dead-peak`` with bias, vref and pg_comp extracted reached the new end at ff_hot after 54,389 cycles
(VREF 1.0 % from its DC value of 0.6755 V, VOUT 25 mV above the clamp, 5.1 uA in the shunt), and dead_peak
misses there: VOUT peaks at 2.040 V at cycle 28,807, while the clamp follows the overshooting copy of VREF.
At tt it reached its end after 64,306 cycles and misses too: 2.132 V at cycle 33,486 (VREF 0.57 % from its
DC value of 0.6988 V). A faster bias recovery after its start (the smaller hold capacitor above, or a
start-up that lets go of p1 sooner) is the mend to try next. The run at ss_cold was stopped to free a core
for the CI run.

Model
-----

The model (``model/bukwell/harvester.py``) predicts the settled VOUT from block runs that the model bench
makes at its own corner, and ``benches/run.py model`` compares it with the transistors in the same run.
It reads as follows.

- The source has the EMF E = sqrt(8 Rs P_av) behind Rs = 50 Ohm. The match is L1 with its loss R1 in
  series, then C1 at the core's input, read from ``benches/lmatch.spice``. The core's input sees
  V = E / (1 + Zs Yp), with Zs = Rs + R1 + jwL1 and Yp the core's input admittance plus jwC1. The available
  power splits into the reflected part, the loss in R1 and the power that the core receives.
- The core is characterised with its output held (``benches/core_drive.spice``), behind the real source and
  match, at two drive levels (-15 and -13 dBm) and eight held outputs from 0.6 to 1.8 V. Each run gives the
  amplitude at RF (the fundamental), the input admittance (fundamental current over voltage) and the mean
  output current over the last 200 of 1,400 cycles. Between the four nearest runs the pump is a current
  j(A) behind a conductance g(A), each linear in the amplitude A: I = j(A) - g(A) V - I_leak(V). The input
  admittance is interpolated the same way.
- I_leak(V) is the chain's reverse leakage at DC (``benches/core_leak.spice``), 0.25 nA at 0.9 V and 71 nA
  at 1.8 V at tt.
- The monitor, reference, bias and limiter draw I_mon(V) from a DC sweep with the production code
  (``benches/mon_dc.spice``), 238 nA at 1.5 V at tt, against 237.5 nA from the iq transient. Their
  capacitance at VOUT at 915 MHz (53.9 pF) sets the ripple I/(f C).
- VOUT settles at the highest held output where I - V/R - I_mon falls through zero, with the amplitude at
  each V found from the match against the core's admittance at that amplitude.
- Each held run also gives the change of its current over the last two windows. The model is solved again
  with every run moved by that change, up and down, and the move of VOUT is printed (vout_spread_mv).
  The bench fails when it exceeds 5 mV.
- The rising threshold against trim code is T(c) = T(8) k(8)/k(c), from the untrimmed trip at 27 C. The
  bench ramps codes 0, 4, 12 and 15 and prints the residuals.
- The comparator noise is a ``.noise`` estimate (``benches/pg_noise.spice``, ``model/bukwell/noise.py``),
  because ngspice has no periodic noise analysis. The deck sets VOUT 20 mV below the rising trip on the low
  branch, and the input-referred density is integrated from 1 Hz to the noise bandwidth of one pole,
  pi/2 times the -3 dB frequency of the first stage.

The transistor reference is the whole harvester with the extracted core, released from holds 40 mV either
side of the model's VOUT, and held further out until two neighbouring holds have drifts of opposite signs.
The settled output is their secant.

Results of ``python3 benches/run.py model`` at tt (our own run of the bench that ``signoff/bukwell.toml``
lists, on the extraction of ``make extract``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - Model VOUT, -14 dBm into 1 MOhm
     - 1.564 V (spread 0.06 mV)
   * - Transistors, holds at 1.524 V (+9.39 mV/us) and 1.604 V (-2.19 mV/us)
     - 1.589 V
   * - model_agreement (err_pct)
     - 1.57 %
   * - Amplitude at RF, input resistance and capacitance
     - 0.576 V, 6.09 kOhm, 254 fF
   * - Available, reflected, lost in R1, received by the core
     - 39.8, 4.40, 8.20, 27.2 uW
   * - Output power (core current 1.817 uA at 1.564 V)
     - 2.84 uW, so 6.1 % of the available power reaches the 1 MOhm load
   * - Monitor current and chain leakage at VOUT
     - 253 nA, 18 nA
   * - Ripple at the storage
     - 37 uV
   * - Trip residual against T(8) k(8)/k(c), codes 0, 4, 12, 15
     - -1.87, -0.84, -0.62, -0.87 mV
   * - Comparator threshold noise at VOUT (.noise estimate), code 8
     - 663 uV rms, 1 Hz to 66 kHz (f3dB 42 kHz)

The model sits 25 mV below the transistors. At -13 dBm the held current falls from 3.13 uA at 1.5 V to
1.85 uA at 1.6 V, and at -15 dBm from 1.84 to 1.28 uA, along a curve that bends down because the upper
devices begin to conduct backward. A straight line between the runs then gives too little current inside
the interval, and so a VOUT that is too low. Closer outputs near the knee were not tried.

The rms threshold noise at code 8 is 617 uV at ss_cold and 678 uV at ff_hot (``python3 -m bukwell.noise
--code 8`` on our own runs at those corners, schematic). At tt half of the noise power comes from the
channel noise of the four trim-tree switches in series with the comparator's tap input, a fifth from the
input pair, a sixth from the bias, and 4 % and 2.5 % from the divider and VREF resistors (ngspice's
per-device noise summary, read on a scratch run of the deck). The estimate depends on how close to the trip
the stage is biased: 5, 10, 20 and 50 mV below it give 464, 578, 663 and 732 uV, because the first stage's
pole falls towards zero at the trip. It is good to about 10 %.

Held runs near 0 V settle slowly. At -14 dBm the held current at 0.3 V wanders between 0.65 and 3.8 uA over
the first 2,000 cycles before it settles at 3.23 uA, so the bench's outputs start at 0.6 V and runs at 0 V
join only when the chain cannot hold 0.6 V. The core alone behind the match, released from holds at 0.05
and 0.15 V into 1 MOhm and 50 pF, drifts -0.05 and +15.3 mV/us (``core_hold`` at tt), so below about 0.1 V
the chain gives almost nothing. A start from 0 V at -14 dBm is not one of the rows and was not run.

Device 7's planted fault (``tests/faults/device7_gate.patch``) moves XM7's gate to n4 in both the netlist and
the layout script. On a scratch copy with the patch, LVS matched, the extraction carried XM7's two fingers
with their gates on n4, and ``model_output`` at tt predicted 0 V: no held output from 0.6 to 1.8 V charges
against the load, and the runs at 0 V that then join give no net charge either.

The ripple term fails against the transistors. In the two reference holds of the CI run of revision
93e1722 (model bench, tt, extracted core) VOUT swings 0.89 and 0.84 mV peak to peak within each RF cycle,
against the 37 uV of I/(f C). At 0 dBm the swing is 1.1 mV (rect_step_rise, ss_cold) and 2.8 mV
(rect_step_dead, ff_hot), so it grows with the drive rather than with the output current. The equation
counts only the charge that the chain delivers once a cycle. The likely path of the rest is RF coupled
onto VOUT through the capacitance of the output device XM12 and of stage node 11, which no run has yet
separated. The model's ripple figure is therefore a lower bound, and the datasheet gives the transistor
swing beside it.

Model records
-------------

``make model-records`` runs ``benches/run.py model_records`` at each corner and ``reference_points`` at tt,
four jobs side by side, and writes ``build/records/``. The wide model holds the core at eight drive levels
(-21 to 0 dBm in 3 dB steps) and twelve outputs from 0.3 to 1.95 V, for 2,800 cycles each (4,000 below
0.6 V), and solves VOUT from -20 to 0 dBm in 1 dB steps into 1 MOhm and 250 kOhm. The run of this
revision took 1,260, 1,325 and 1,189 CPU seconds at tt, ss_cold and ff_hot. Every second step:

.. list-table:: Model VOUT (V) and efficiency (%), from make model-records
   :header-rows: 1

   * - dBm
     - tt, 1 MOhm
     - tt, 250 kOhm
     - ss_cold, 1 MOhm
     - ss_cold, 250 kOhm
     - ff_hot, 1 MOhm
     - ff_hot, 250 kOhm
   * - -20
     - -
     - -
     - -
     - -
     - -
     - -
   * - -18
     - -
     - -
     - 0.450, 1.28
     - 0.450, 5.11
     - 1.220, 9.39
     - -
   * - -16
     - 1.353, 7.29
     - 0.450, 3.22
     - 0.450, 0.81
     - 0.450, 3.22
     - 1.269, 6.41
     - 0.474, 3.57
   * - -14
     - 1.596, 6.40
     - 0.684, 4.70
     - 1.611, 6.52
     - 0.558, 3.13
     - 1.311, 4.32
     - 0.525, 2.77
   * - -12
     - 1.648, 4.31
     - 0.966, 5.92
     - 1.746, 4.83
     - -
     - 1.641, 4.27
     - 0.524, 1.74
   * - -10
     - 1.710, 2.93
     - 1.156, 5.35
     - 1.781, 3.17
     - -
     - 1.637, 2.68
     - -
   * - -8
     - 1.722, 1.87
     - 1.309, 4.33
     - 1.799, 2.04
     - 1.425, 5.13
     - 1.655, 1.73
     - -
   * - -6
     - 1.731, 1.19
     - 1.426, 3.24
     - 1.814, 1.31
     - 1.580, 3.98
     - 1.665, 1.10
     - 1.075, 1.84
   * - -4
     - 1.733, 0.75
     - 1.569, 2.47
     - 1.812, 0.82
     - 1.663, 2.78
     - 1.655, 0.69
     - 1.305, 1.71
   * - -2
     - 1.732, 0.48
     - 1.610, 1.64
     - 1.805, 0.52
     - 1.709, 1.85
     - 1.658, 0.44
     - 1.427, 1.29
   * - 0
     - -
     - -
     - -
     - -
     - -
     - -

A dash is a point that the model does not give. At -20 to -18 dBm and at 0 dBm the amplitude at the core's
input lies outside the drive levels at some held output, and where the solution leans on a run that still
moved, the point is left out (its VOUT would move by more than 5 mV). The records are smooth at tt from
-16 to -2 dBm, and the transistor points below show how far they can be trusted.

The held runs are not single-valued everywhere. At tt from -15 to -6 dBm the held current falls smoothly
with V. At -18 dBm it is 0.00, 0.65, 0.56 and 0.37 uA at 0.3, 0.6, 1.2 and 1.4 V, and at 0 dBm it is 2.5 uA at
0.3 V but 31.6 uA at 0.45 V, so at the ends of the range the chain settles into a state that depends on its
start. At ff_hot this holds even at -12 dBm (1.22 uA at 1.2 V, 2.87 uA at 1.6 V, 0.67 uA at 1.7 V and
3.59 uA at 1.9 V), and the ff_hot and ss_cold records jump accordingly (ff_hot, 1 MOhm: 1.311 V at -14 dBm,
1.605 V at -13 dBm). This is the corner where eff_m10dbm_250k is missed for reverse conduction in the upper
devices. The model's agreement is a row at tt and -14 dBm only, and the records are not used for any row.

Transistor points (``reference_points``, whole harvester, extracted core, holds 40 mV either side of the
model from its own runs 1 dB either side of the point):

.. list-table::
   :header-rows: 1

   * - Point
     - Transistors
     - Model
     - Difference
   * - -17 dBm, 1 MOhm
     - 0.812 V (3.3 %)
     - 0.906 V
     - +11.5 %
   * - -14 dBm, 1 MOhm
     - 1.589 V (6.3 %)
     - 1.564 V
     - -1.6 %
   * - -10 dBm, 250 kOhm
     - 1.262 V (6.4 %)
     - 1.208 V
     - -4.3 %
   * - -10 dBm, 1 MOhm
     - 1.711 V (2.9 %)
     - 1.714 V
     - +0.2 %

At -17 dBm the held current at 0.9 V is 0.65 uA at -18 dBm and 1.53 uA at -16 dBm. A straight line in
amplitude between them overstates the current in between if it grows faster than linearly with the drive,
as it does from -21 to -15 dBm (0.02, 0.65 and 2.33 uA at 0.9 V in the tt records); no held run at -17 dBm
was made to measure it. The -18 dBm runs are also among those whose current depends on the start (0.05 uA
at 0.6 V). The job took 1,900 CPU seconds.

Trips against trim code (``model_records``, each code ramped at 27 C on the schematic monitor): the model
T(c) = T(8) k(8)/k(c) from the untrimmed trip meets the rising trips within 1.8, 1.9 and 1.5 mV at tt,
ss_cold and ff_hot. The falling trips follow the same rule within 2.9 mV from code 2 up, but codes 0 and 1
fall at 0.949 V at tt (37.8 and 12.7 mV above the rule), because the brown-out comparator pulls PG low there
before the tap reaches its own falling trip.

Crossings
---------

``make crossings`` (``benches/crossings.py``, configuration ``benches/crossings.toml``) ran each block's
shortest bench once at the five crossings of the ranges, on this revision, without mismatch samples. The
rectifier is the extracted core; the other blocks are schematics.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss, 0.9 V, 70 C
     - ff, 0.9 V, 70 C
     - ff, 1.95 V, 0 C
     - ss, 0 C, res and cap low
     - ff, 70 C, res and cap high
   * - rect_match, -14 dBm conversion (uA at 1.25 V)
     - 8.8 % (1.78)
     - 9.3 % (2.00)
     - 12.0 % (2.62)
     - 6.0 % (1.31)
     - 9.0 % (1.90)
   * - rect_match, -10 dBm conversion (uA at 1.2247 V)
     - 4.7 % (2.55)
     - 6.0 % (3.21)
     - 13.0 % (7.06)
     - 10.3 % (5.69)
     - 5.8 % (3.01)
   * - bias_start (nA)
     - 17.0
     - 16.0
     - 13.5
     - 16.8
     - 14.1
   * - pg_trim, trimmed rise and hysteresis
     - 1.206 V, 110 mV
     - 1.173 V, 87 mV
     - 1.194 V, 93 mV
     - 1.193 V, 88 mV
     - 1.185 V, 87 mV
   * - pg_range, pg_low, pg_high and pg_fast_rise
     - met
     - met
     - met
     - met
     - met
   * - lim_loop, least margin
     - 63.6 deg
     - 54.5 deg
     - 52.3 deg
     - 52.4 deg
     - 55.4 deg
   * - lim_clamp, VOUT at 100 uA
     - 1.858 V
     - 1.672 V
     - 1.692 V
     - 1.907 V
     - 1.654 V

Three cases miss, and none is mended yet, so each stands in ``signoff/pending``:

- The -10 dBm current at 70 C falls short wherever the devices are fast or the caps high (2.55 to 3.21 uA
  against 5.1 uA), the same reverse conduction of XM10 and XM11 as at ff_hot.
- At ss, 0 C with res and cap low the core gives 1.31 uA at -14 dBm, below the 1.40 uA that 1 MOhm and the
  monitor need there. Lower MIM capacitance weakens the pump and detunes the match.
- The limiter clamp sits at 1.907 V without mismatch at ss, 0 C with res low. The 30 ss_cold samples
  spread from 1.741 to 1.926 V, so samples at this crossing may pass 1.95 V. They were not run there.

Bench CPU time
--------------


**This revision.** With bias, vref and pg_comp extracted, every whole-harvester run costs about three times
the CPU time it did with the schematic monitor, because the extractions add about 1,800 parasitic
capacitors and split the reference strings into 216 resistor segments. CPU seconds a corner from the
``cpu time`` lines of the ``.ci/run`` of revision a6f9faf (a clean clone with an empty HOME, on a machine
that also ran two dead-tag runs of ``make dead-peak``):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - rect_m14
     - 391
     - 369
     - 368
   * - rect_m10
     - 488
     - 481
     - 444
   * - rect_m17
     - 344
     -
     -
   * - rect_p0
     - 971
     - 1,031
     - 922
   * - rect_ratio
     - 1,316
     -
     -
   * - whole
     - 1,029
     - see below
     - 882
   * - iq
     - 12
     -
     -
   * - trim_range
     - 83
     -
     -
   * - pg_range
     - 39
     - 38
     - 40

The benches that may pass ten minutes of one core set ``minutes = 60`` with the reason beside them in
``signoff/bukwell.toml``. The whole of ``.ci/run`` now takes well over 30 minutes on 8 cores; this stands as
an open item in ``signoff/pending``. The earlier table below is from the schematic monitor.
CPU seconds a corner, from the ``cpu time`` line that ``benches/run.py`` writes into each command bench's
signoff log (``build/signoff/bukwell/spec/BENCH/CORNER/command.log``), in the full ``.ci/run`` on a clean
clone of revision 93e1722 with an empty HOME. pg_trim is the sum of its 30 mismatch samples. The plain decks
print no time; rect_match, lim_loop and lim_clamp (30 samples) take under a minute a corner, and bias_start,
bias_start_slow and rect_stage a few seconds.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - model
     - 396
     -
     -
   * - model_output
     - 107
     -
     -
   * - rect_m14
     - 135
     - 136
     - 138
   * - rect_m10
     - 187
     - 176
     - 162
   * - rect_m17
     - 144
     -
     -
   * - rect_p0
     - 421
     - 465
     - 386
   * - rect_ratio
     - 570
     -
     -
   * - rect_step_rise
     - 362
     - 454
     - 305
   * - rect_step_dead
     - 388
     - 491
     - 373
   * - rect_step_fade
     - 280
     - 22
     - 159
   * - whole
     - 327
     - 656
     - 305
   * - pg_trim
     - 315
     - 345
     - 338
   * - trim_range
     - 41
     -
     -
   * - pg_range
     - 20
     - 22
     - 19
   * - iq
     - 6
     -
     -
   * - pg_sag
     - 22
     - 23
     - 22

The command benches add up to 8,717 CPU seconds (145 CPU minutes), and the whole ``.ci/run`` used 158 CPU
minutes. Its spec check took 1,207 s, the planted faults 141 s (the device-7 fault reruns model_output
at tt, 138 s) and the whole run 23.2 minutes of wall time on 8 cores, nothing else running beside it. The
run before this issue took 38.5 minutes; the whole bench no longer holds for a settled output (the model
bench does), rect_ratio starts its holds next to the settled outputs, and the two changes below apply.

Two changes cut the CPU time of the transient benches without moving their figures:

- The transient decks select KLU (``.option klu``). A 400-cycle run of rect_step at tt took 14.8 s against
  18.4 and 20.2 s with ngspice's default Sparse solver, and its VOUT agreed to ten digits (1.2789047486 V).
  The model bench took 391 s against 489 s with the same model and reference figures. The monitor ramps
  move their trips by up to 0.09 mV (tt, code 8: rising 1.21290 to 1.21293 V, falling 1.11092 to
  1.11101 V), because the time-step control differs. ``.noise`` stays on Sparse, since KLU breaks it.
- The rise and dead-tag cases stop once VOUT has fallen 20 mV below its peak while the shunt carries more
  than 100 nA (a peak follower in ``benches/rect_step.spice`` and an ngspice stop), instead of running
  10,000 cycles. At tt the rise case still peaks at 1.84384 V at cycle 6,217 and now ends at 6,591 cycles,
  in 468 s against 844 s. At ff_hot the dead tag peaks at 0.9025 V at cycle 6,180 (0.9026 V at 6,195
  before) and ends at 6,568 cycles, in 389 s against 863 s.

Loop bench source resistance
----------------------------

- **Stale estimate.** lim_loop first fed VOUT through 20 kOhm, an estimate from 2 pF pump caps that the
  rectifier no longer has. rect_ratio's two holds at tt give about 1 MOhm at -14 dBm, so the bench now
  uses 1 MOhm. Scratch runs of the same deck with 20 kOhm, 50 kOhm and 1 MOhm gave least margins of
  50.4, 50.4 and 50.3 degrees at ss_cold (71.3, 71.1 and 68.9 at tt; 69.0, 67.9 and 64.9 at ff_hot).

Rectifier layout
----------------

``layout/rect_core.py`` draws rect_core with gdstk from devices that Magic's sky130 generators make
(``make gds``). The twelve stages sit in a row at a 16 um pitch, with the pump capacitors above them, the RF
bus on metal 4 above the capacitors and the ground bus on metal 3 below the devices. Every device has the
same orientation. Each PMOS has its own n-well and guard ring, and the ring is tied to the source bar, so
the well sits on node k-1. Drains take the inner strips and run to the next stage on metal 2. Each stage
node rises on metal 3 into its capacitor and meets its gate track on metal 2, and the six odd capacitors
hang from the RF bus on stubs of the same length. The odd gate tracks run together at the bottom of the
track band, and the even ones run above them between two grounded metal 2 shields, which are tied to each
even capacitor's ground riser. PMOS strips carry first metal only over their one via (drains at the top,
sources at the bottom), and the well ring only on its lower right side, where the source bar ties it. The
NMOS guard rings are the only substrate taps, and they are on gnd. The ports rf, vout and gnd and the nodes
n1 to n11 are labelled on metal in the top cell. The schematic lost its estimated wire loads (CWRF and CW1
to CW11) when the layout passed LVS, because the extraction now carries them.

Failures met while drawing:

- **Generator placed nothing.** Magic's gencell in batch mode needs a box in the edit cell and takes its
  parameters as key and value words, not as one dict. The script sets a box before each device.
- **Floating gates on short channels.** At l = 0.25 um and below, the generator alternates the gate
  contacts between the top and bottom of the fingers, because a poly contact is wider than the finger.
  With the bottom contacts turned off, half the fingers had no gate contact, and LVS found 16 PMOS
  against 9. The devices now have contacts at both ends, with a gate bar at each end joined by a metal 1
  riser left of the guard ring. The source tie moved from the ring's bottom bar to its right side, which
  the source bar reaches on metal 2.
- **Gate bar against the NMOS strips.** A gate bar grown by 35 nm on each side for via enclosure came
  0.125 um from the source/drain strips (met1.2). Gate bars now grow away from the diffusion.
- **Metal 3 near the MIM plates.** The via that brings an even capacitor's top plate down to its node
  sat 0.65 um below the grounded bottom plate, which broke capm.2b_a in the kit's deck (1.2 um from a
  bottom plate to other metal 3) and capm.11 in Magic (1.34 um from capm). It now sits 1.4 um below the
  plate.
- **Coupling between stage nodes.** The first extraction put 4 to 6 fF between neighbouring gate tracks
  at a 0.8 um pitch (n1-n4, n2-n5, n3-n6), 2 to 4 fF between the nodes on either side of each device and
  11 fF from n11 to vout. At ss_cold the devices run in weak inversion, so a few millivolts coupled onto a
  compensating gate cost the core about a third of its output there. Only coupling between an odd and an
  even node does harm, because the odd nodes all swing with rf while the even nodes sit still. The odd
  tracks (n1 and n7, n3, n5) now run together at the bottom of the band, and the even tracks (n4, n2, n6)
  run between the two shields, 2 um clear of the odd ones. The PMOS strips keep first metal only over
  their via, the well ring's metal stops below the drain bar, and the gate risers moved away from the well
  tap (PMOS) and from the drain (NMOS). In the extraction of the run below, the odd-to-even couplings add
  up to 26 fF against 58 fF before. The largest are n11-vout (6.1 fF) and n10-n11 (2.0 fF), and none of
  the rest exceeds 1.5 fF. About 0.8 fF of each neighbour pair and 0.5 fF of each PMOS gate-to-source
  pair lie inside the generated device. The odd-to-odd and even-to-even couplings rose from 12 to 20 fF.
  A grounded shield beside every track was dropped, because it put 7 to 16 fF more to gnd on the odd
  nodes, and that divides their pump swing.
- **Port on a loose piece.** The vout pin stayed at the old drain level after the drain bars moved, so
  its label named a separate piece and LVS reported vout short of a gate and a drain. The pin now sits
  on the drain bar.

Figures of ``signoff run signoff/rect_core.toml`` in the CI run of this revision, on the extracted core
with the even pump capacitors at 11 um:

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - DRC, Magic full rules and the kit's KLayout deck
     - 0 errors
   * - LVS, netgen
     - match
   * - Area
     - 7,355 um2
   * - Wiring capacitance (rect_core.wiring_fF)
     - 357 fF
   * - Fault missing_via (node 7's via2 left out)
     - caught by LVS
   * - core_m14dbm_1meg, drift from the 1.25 V hold
     - 34.0 mV/us (tt), 8.52 mV/us (ss_cold), 15.8 mV/us (ff_hot)

The extraction puts about 20 fF from rf to gnd and a further 13.8 fF from rf to each odd node, the fringe
of the MIM top plate beyond capm, in parallel with each 0.29 pF pump capacitor. The stage nodes carry 11 to
32 fF to gnd. The small-signal deck ``benches/core_cin.spice`` (bench core_cin, 915 MHz, vout held at
1.25 V, no RF drive) gave an rf input capacitance of 254 fF for the extraction with 10 um even capacitors
(``signoff sim signoff/rect_core.toml core_cin --corner tt``) and 314 fF for the schematic with its first
estimates of 30 fF a node, so the L-match was tuned once more on the extraction (119 nH, see
``benches/lmatch.spice``). The schematic's wire-load estimates, which only rect_ratio and rect_base still
use, are now back-annotated from this extraction (``benches/rect_core_loads.spice``).

Monitor layout
--------------

``layout/bias.py`` and ``layout/vref.py`` draw the bias and the reference from devices that Magic's sky130
generators make, with the helpers in ``layout/kit.py`` that every layout script shares (``make gds``).
Each net runs on metal 2 from its terminal to a metal 3 track in a band between device rows. The script
stops if the metal 2 of two nets would overlap.

- **bias.** Each mirror device MP1 to MP6 and each cascode MPC1 to MPC6 is two half-width units in one
  n-well, in columns ordered 1 2 3 4 5 6 6 5 4 3 2 1 with the cascode above its mirror, and shorted dummies
  at both row ends. The K = 8 array is one row: a dummy, MN2A to MN2D, MN1, MN2E to MN2H and a dummy.
  XR1A to XR1C are 3 x 20 equal segments of 75 um in one res_high_po array, with a dummy segment at each end
  tied to gnd. One p-tap ring surrounds the NMOS and one n-well ring the PMOS. The three MIM capacitors sit
  above the well.
- **vref.** The segments of XR2 (VREF) and XR3 (its unfiltered copy) alternate in one array of 2 x 3 x 26
  segments of 125 um, with a dummy at each end. XMD and XMDC sit side by side between shorted dummies in
  their own p-tap ring. XCF is a 2 x 2 array of 15.8 um MIM units.
- MOS dummies with every terminal on their bulk and dummy resistors with both ends on gnd are dropped by
  LVS. gnd is the only substrate net.

Failures met while drawing:

- **Metal 2 of two nets overlapped in a shared band.** A terminal rising from the lower row and one falling
  from the upper row could land at the same x (gnd of an MN dummy met dn2 of XMC2, and vcp of MPB1 met p1).
  Terminals now fall to the band below when it holds their net, and rows share a band only where they
  cannot meet.
- **met1.2 at the string's gnd tie.** The tie via's metal 1 pad sat 0.025 um from the ring's contact strip.
  The via now sits on the strip's end.
- **XCF is wider than the MIM generator allows.** The generator caps a side at 30 um and silently drew
  30 x 30 um. XCF is drawn as 2 x 2 units of 15.8 um, joined by metal 4 bars beyond the array.
- **Ideal loads.** LVS failed on the estimated wire loads (CHW, CSW and CSB in bias, CFW in vref) until they
  were removed; the extraction now carries them.
- With nf = 2 the generator gives each finger its own gate bar, which the script joins in metal 1 at both
  ends. The res_high_po generator extracts as the 0.35 um model, which signoff matches to the schematic's
  res_high_po.

``layout/pg_comp.py`` draws pg_comp from the device lines of ``cells/pg_comp.spice`` at draw time, so a
change of the netlist is redrawn by ``make gds``. Matched groups are placed in orders written in the
script, each in its own row and guard ring, and every other device in netlist order, in rows of at most
80 um split by bulk net. Gate risers drop into the channel below each row and source and drain risers rise
into the channel above, on metal 2. Each channel's metal 3 tracks are packed from the left, and a net used
in more than one channel gets a metal 4 spine. Every net is labelled.

- **Trim tree.** XTRIM and XTG sit in columns under each other in tree order, so every level net stays local.
- **Input pair.** XINTAP and XINREF are split into four single fingers each, in the order
  D A B B A A B B A D.
- **Load.** Two rows of seven units with dummies, point-symmetric. The diode units are exactly common-centroid;
  the fifth cross unit of each side sits in the middle column.
- **Added pairs.** The VREF buffer's inputs (XFSC against XFSR0 to XFSR2) are halved into w = 1 um units in
  the order d R0 C R1 R2 R2 R1 C R0 d. The fast-fall pair has XFFTAP split into two w = 2 um units beside
  XFFREF (d TAP REF TAP d), and the brown-out pair is halved into an ABBA row.
- **Mirrors.** The w = 1 um units on icmp and on pgate are spread by drain net with dummies at both ends and
  fold into two point-symmetric rows. The four w = 4 um units on icmp (XFSTAIL0, XFSTAIL1, XBOTAIL,
  XBOUTN) have their own interdigitated row with w = 4 um dummies.
- Not matched: the buffer's PMOS mirror, the brown-out loads, XFFP and XFFM, and XTAILF0 to XTAILF2 are
  placed in netlist order, and the pgate row mixes w = 0.5 um units with two w = 1 um units.

Failures met while drawing pg_comp:

- **Ring contacts 0.165 um wide and apart** (licon.1, licon.2, licon.3). Contact centres off the 5 nm grid
  were rounded edge by edge and one by one. The centres now step by exactly 0.34 um from one snapped first
  centre.
- **Metal 3 notch** (met3.2). A via3 pad and a via2 pad 0.185 um apart on a 0.3 um track left a notch. The
  tracks are 0.5 um, as wide as the pads.
- **MIM side over 30 um.** Larger capacitors are drawn as square blocks of equal units joined plate to plate
  on metal 4; the first version left the upper units floating through a wrong strap offset.
- **Multi-finger gate half floating** and **short fingers shorting source to drain** (both on a test netlist
  with nf = 2 and nf = 3 at l = 0.15 um). Finger gates are joined by a metal 1 bar, and devices whose gate
  contacts the generator puts above the fingers are drawn as single-finger units.
- **Bench presets on unnamed nets.** signoff's extraction names unlabelled nets by position, so the
  benches' ``.ic`` on ``xmon.xpg.above`` failed at ss_cold and ff_hot. Every inner net is now labelled.
