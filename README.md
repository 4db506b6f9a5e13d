# Bukwell

Bukwell is the 915 MHz RF energy harvester of a battery-less SKY130 sensor tag. A 50 Ω antenna feeds an
off-chip L-match and a twelve-stage, level-3 back-compensated Dickson rectifier, which charges the storage
node VOUT. Everything else runs from VOUT: a nanoamp beta-multiplier bias, a reference, a res_high_po divider,
a trimmed power-good comparator and a shunt limiter. There is no other supply and no clock.

```
 50 Ω, P_av ──Ls (Q 30)──┬── RF ─► rect_core ──► VOUT ──┬── cstore 50 pF ─┬─ external storage, optional
                         Cm                  (12 stages)├── divider ──TAP_LIM───► limiter (amp + nfet shunt)
                         │                              │         └─16 sub-taps─► trim tree ─► pg_comp ─► PG
                        GND                             ├── bias ─► vref (VREF to pg_comp and limiter)
                                                        └── load (1 MΩ, 250 kΩ in the benches)
```

## Results

The two tables below are the figures of the `signoff run` that `.ci/run` made on a clean clone of revision
93e1722 (`signoff/bukwell.toml` and `signoff/rect_core.toml`). In that run rect_core was extracted and every
other cell was a schematic (rows marked E; rows marked S are schematic throughout, M the model), and
pg_comp still had its 320 us ready delay and no fast-fall path. Rows with mismatch give the range over 30
fixed-seed samples. Since then bias, vref and pg_comp are drawn and every bench of `signoff/bukwell.toml`
simulates them extracted. The rows marked D give the figures of the `.ci/run` of revision 2ec5365 instead,
with bias, vref and pg_comp extracted and cstore, divider and limiter schematic, and the other figures of
this revision's own runs follow the tables, each with its run. That run ended with `signoff/bukwell.toml`
and `signoff/blocks.toml` failing only on items that now stand in `signoff/pending`, and with rect_core
signed off; later commits change only documents and the pending list.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| vout_m14dbm_1meg: drift from a 1.25 V hold, -14 dBm, 1 MΩ | ≥ 0 mV/µs | 26.0 | 4.07 | 9.33 | rect_m14 | E | met |
| eff_m10dbm_250k: drift from a 1.2247 V hold, -10 dBm, 250 kΩ | ≥ 0 mV/µs | 3.04 | 6.07 | fails: window 27.8 mV below the hold | rect_m10 | E | open at ff_hot |
| comp_over_base: settled output over the baseline's | ≥ 1.3 | 4.66 (1.567 V over 0.336 V) | | | rect_ratio | S | met |
| vout_0dbm_1meg: mean VOUT at 0 dBm | ≤ 1.95 V | 1.756 | 1.823 | 1.682 | rect_p0 | E | met |
| vout_m17dbm_1meg (stretch): drift from 1.25 V, -17 dBm | ≥ 0 mV/µs | fails: window 9.2 mV below the hold | | | rect_m17 | E | printed |
| main_tt: PG over VOUT, whole harvester, -14 dBm | ≥ 0.9 | 0.990 (PG after 6,692 cycles) | | | whole | E | met |
| main: the same at every corner | ≥ 0.9 | 0.990 | 0.990 (16,525 cycles) | 0.990 (5,816 cycles) | whole | E | met |
| pg_rise_trimmed | 1.16 to 1.24 V | 1.187 to 1.212 | 1.190 to 1.216 | 1.175 to 1.198 | pg_trim | D | met |
| pg_hysteresis | 60 to 160 mV | 94.5 to 119.9 | 85.8 to 107.9 | 91.5 to 110.0 | pg_trim | D | met |
| pg_untrimmed_sigma (printed) | none | 22.6 mV | 23.2 mV | 22.0 mV | pg_trim | D | printed |
| trim_span | ≥ 400 mV | 410.6 | | | trim_range | S | met |
| trim_step | ≤ 28 mV | 27.67 | | | trim_range | S | met |
| pg_low: highest PG/VOUT below the trip | ≤ 0.1 | 4.6e-5 | 2.4e-4 | 9.3e-5 | pg_range | S | met |
| pg_high: lowest PG/VOUT above the trip | ≥ 0.9 | 1.000 | 0.997 | 1.000 | pg_range | S | met |
| iq_1v5: monitor, reference and limiter current | ≤ 400 nA | 275.9 | | | iq | D | met |
| limiter_phase_margin: least of 31 cases | ≥ 45° | 61.8 | 49.5 | 53.5 | lim_loop | S | met |
| bias_startup: bias after a 10 ms ramp | ≥ 2 nA | 15.0 | 12.5 | 19.0 | bias_start | S | met |
| model_agreement: model against transistors, -14 dBm, 1 MΩ | ≤ 8 % | 1.57 (model 1.564 V, transistors 1.589 V) | | | model | M, E | met |
| core_m14dbm_1meg (rect_core.toml): core alone, drift from 1.25 V | ≥ 0 mV/µs | 34.0 | 8.52 | 15.8 | core_m14 | E | met |

At -14 dBm into 1 MΩ at tt the whole harvester settles at 1.589 V (6.3 % efficiency), the secant of two
holds that bracket it in the model bench, and the model predicts 1.564 V from the block runs of the same
bench (M marks a model figure). rect_core passes DRC (Magic and the kit's KLayout deck) and LVS, with 357 fF
of wiring capacitance and an area of 7,355 µm².

Rows of the project's own configuration, from the reviews of the plan and of the first build:

| Row | Limit | tt | ss_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|
| step_peak: peak VOUT, -14 to 0 dBm in 1 µs | ≤ 1.95 V | 1.844 | 1.910 | 1.777 | rect_step_rise | E |
| dead_peak: peak VOUT, 0 dBm on a dead tag | ≤ 1.95 V | 1.047 | 1.196 | 0.902 (a local peak, see below) | rect_step_dead | E |
| fade_margin: least VOUT above the falling trip, 0 to -14 dBm | ≥ 0 mV | 516 | 637 | 387 | rect_step_fade | E |
| fade_pg: PG/VOUT through the fade | ≥ 0.9 | 1.000 | 1.000 | 1.000 | rect_step_fade | E |
| pg_fast_rise: PG/VOUT on fast rises to 1.05 and 1.15 V | ≤ 0.1 | 5.9e-6 | 2.0e-5 | 9.0e-6 | pg_range | S |
| sag_pg_low: PG/VOUT held below the trip after sags to 0.3 to 0.97 V | ≤ 0.1 | 1.8e-3 | 1.2e-2 | 3.4e-4 | pg_sag | S |
| sag_pg_high: PG/VOUT after the ramp above the trip that follows | ≥ 0.9 | 1.000 | 1.000 | 1.000 | pg_sag | S |
| bias_start_dc: bias after a 10 s ramp | ≥ 2 nA | 15.0 | 12.5 | 19.0 | bias_start_slow | S |
| bias_restart: bias after a sag to 0.3 V | ≥ 2 nA | 15.0 | 12.5 | 19.0 | bias_start_slow | S |
| limiter_clamp: settled VOUT at 100 µA, 30 samples | ≤ 1.95 V | 1.658 to 1.830 | 1.741 to 1.926 | 1.581 to 1.749 | lim_clamp | S |
| gate_parity: forward over reverse charge, one PMOS stage | ≥ 1 | 4.22 | | | rect_stage | S |
| model_vout: the model's settled VOUT, -14 dBm, 1 MΩ | ≥ 1.25 V | 1.564 | | | model_output | M |
| conversion_m14 (printed budget) | ≥ 6.1 % | 14.4 | 7.6 | 10.0 | rect_match | E |
| conversion_m10 (printed budget) | ≥ 8.4 % | 10.0 | 10.3 | 6.1 | rect_match | E |

### This revision

Figures from `signoff sim` and `signoff run` of this revision (bias, vref and pg_comp extracted with rect_core;
divider, limiter and cstore schematic unless a row says otherwise):

| Item | Figure | Run |
|---|---|---|
| bias, vref, pg_comp | DRC 0 errors, LVS match; areas 16,314, 23,961 and 18,807 µm², wiring 1,171, 297 and 1,458 fF; rect_core 7,355 µm² | `signoff run` in the .ci/run of revision 2ec5365 |
| bias_startup_drawn (≥ 2 nA) | 14.77 / 12.33 / 18.72 nA at tt / ss_cold / ff_hot | bias_start, blocks |
| trip_drawn, hysteresis_drawn (30 samples, met on the schematic divider) | pending until the divider, limiter and cstore are drawn | pg_trim, blocks |
| trim_span_drawn, trim_step_drawn (schematic divider) | 403.5 / 416.3 / 388.2 mV and 27.10 / 27.87 / 26.08 mV; the span at ff_hot misses 400 mV | `signoff sim signoff/blocks.toml trim_range` |
| rect_m14 (drift from 1.25 V) | 24.1 / 3.17 / 7.03 mV/µs | rect_m14, .ci/run of revision 2ec5365 |
| rect_m10 (drift from 1.2247 V) | 1.41 / 5.20 mV/µs at tt / ss_cold; ff_hot 34.9 mV below the hold (out of reach) | rect_m10, same run |
| dead start at -14 dBm, tt (pg_comp schematic) | VOUT at the trip after 56,850 cycles, PG after 94,275 cycles at VOUT 1.582 V, PG/VOUT 0.9997; at most 0.066 before the trip | `make dead-start` |
| recovery after a harvested sag, tt | PG low until the trip and ready, then PG rises | `make pg-rearm` |
| pg_fall_margin (≥ -50 mV) | -234 / -260 / -182 mV on the drawn pg_comp (-18 / -23 / -49 mV on the schematic, in the comparator's own runs) | pg_fall, .ci/run of revision 2ec5365 |
| dead_peak (≤ 1.95 V) | 2.132 V at tt, 2.040 V at ff_hot once VREF and the clamp have settled; ss_cold not run to its end | `make dead-peak` |
| sag_pg_low (≤ 0.1), ss_cold | 0.750 after the sag to 0.3 V on the drawn pg_comp (open) | pg_sag, same run |
| whole (PG/VOUT ≥ 0.9) | 0.990 at every corner, PG after 11,002 / 23,998 / 10,320 cycles | whole, same run |
| dead_pg (PG/VOUT ≥ 0.9, 30 samples, monitor from dead nodes held at 1.30 V) | at least 0.9999 at every corner, PG 107 to 145 / 146 to 215 / 80 to 98 µs after VOUT starts | pg_trim, same run |
| limiter_clamp (≤ 1.95 V, 30 samples) | 1.618 to 1.980 V over the 90 samples; ss_cold sample 30 reads 1.980 V (open) | lim_clamp, same run |
| model_agreement (≤ 8 %) | 1.62 % (model 1.560 V, transistors 1.586 V) | model, same run |
| iq from 1.5 V at ff_hot | 426.1 nA | `signoff sim signoff/bukwell.toml iq --corner ff_hot` |

`signoff/pending` gives every open item with its reason: eff_m10dbm_250k at ff_hot (out of reach), the
limiter clamp of one ss_cold sample, the fall of PG on the drawn pg_comp, the trim span at ff_hot, the rows that wait for the divider, limiter and
cstore layouts, dead_peak at ff_hot, the runs that stay outside CI, and the crossings and limiter items of
earlier work.

## Ports of `bukwell`

| Port | Direction | Description |
|---|---|---|
| RF | input | from the matching network, ground-referenced |
| VOUT | inout | storage node and the only supply of the monitor, bias and limiter |
| GND | ground | substrate and RF return |
| PG | output | power-good, CMOS between GND and VOUT, low below the falling threshold |
| TRIM[3:0] | input | static threshold code at CMOS levels of VOUT; 1000 is the untrimmed code |

## Blocks

| Cell | File | Contents |
|---|---|---|
| rect_core | `cells/rect_core.spice` | twelve-stage level-3 back-compensated Dickson: nfet_01v8 devices 1 to 3 with gates on node k+3, pfet_01v8 devices 4 to 11 with gates on node k-4, each in its own n-well on its source, diode-connected device 12, cap_mim_m3_1 pump capacitors; drawn by `layout/rect_core.py` |
| rect_base | `cells/rect_base.spice` | the same devices and capacitors, diode-connected (baseline) |
| cstore | `cells/cstore.spice` | 50 pF of cap_mim_m3_1 |
| bias | `cells/bias.spice` | cascoded beta multiplier in weak inversion with res_high_po, a start-up that works at DC, mirrors for vref and its unfiltered copy, pg_comp and limiter; drawn by `layout/bias.py` |
| vref | `cells/vref.spice` | diode-connected nfet_01v8 under res_high_po, fed the PTAT current, with a 2 pF filter on VREF and an unfiltered copy of the same string and diode; drawn by `layout/vref.py` |
| divider | `cells/divider.spice` | 36 MΩ res_high_po string with 16 power-good sub-taps and TAP_LIM, MIM bypass; written by `model/bukwell/divider.py` from the trim table |
| pg_comp | `cells/pg_comp.spice` | 4-level trim tree with a lead capacitor onto the selected tap, comparator with a cross-coupled load (diode pair and cross pair) and a tail that grows on a fast fall, gain stage, a buffer that drives VREF onto its copy at start, ready once they agree, brown-out comparator that re-arms it; drawn by `layout/pg_comp.py` from its netlist |
| limiter | `cells/limiter.spice` | one-stage amplifier with a tail that follows a replica of the shunt current and grows on a fast VOUT rise, lead capacitor, gate leaks whose strong part is switched by a logic-level enable once the bias runs, nfet_01v8 shunt |
| bukwell, monitor | `cells/bukwell.spice` | tops that wire the leaves; never listed to signoff |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges
every row of the specification's locked limits in three configurations: `signoff/bukwell.toml` (kind models:
the whole harvester and its block benches, with every drawn cell extracted), `signoff/rect_core.toml` (kind
analog: the drawn core, its DRC, LVS and own row) and `signoff/blocks.toml` (kind analog: the drawn bias,
vref and pg_comp with DRC, LVS and the rows that rest on each block; cstore, divider and limiter are not
drawn yet, so their rows stand pending).
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which CI prints at the end of every run, with the reason for each row.

Three planted faults, each a patch in `tests/faults/` that signoff applies to a copy, must be caught:

| Fault | Patch | Caught by |
|---|---|---|
| TRIM bits crossed at the pg_comp ports (the drawn pg_comp follows its netlist's port order) | `trim_bits.patch` | trim_step |
| device 7's gate on node 4, in the netlist and the layout script | `device7_gate.patch` | model_vout, on the extraction of the patched layout |
| the via of one stage node left out of the drawn core | `missing_via.patch` | LVS of rect_core |

## Use

On a fresh machine with the PDK, ngspice, Magic, netgen and signoff (the `chip` image), two commands do
everything. Both make their own Python venv under `build/venv` first.

- `make` draws and extracts rect_core, then runs the whole harvester at -14 dBm into 1 MΩ at the typical
  corner, trimmed by the production rule, and prints the cycles until PG rises and PG over VOUT. It then
  runs the model bench, which prints the model's settled VOUT with its power budget and the transistors'
  settled VOUT from two holds that bracket it, with their difference. It takes about 15 minutes on one core.
- `make test` builds the gm/ID, leakage and inverter delay tables, runs the unit tests, draws rect_core,
  then runs `signoff run` on each configuration in `signoff/`, and prints the pending list whatever the
  result. `.ci/run` installs what this needs (make and the Python venv module) and runs it. On 8 cores the
  run of revision 93e1722 took 23 minutes.

Longer records and the layout have targets of their own:

| Target | What it does |
|---|---|
| `make gds`, `make extract` | draw rect_core, bias, vref and pg_comp into `build/gds/`, extract rect_core into `build/extracted/` |
| `make plot` | redraw `doc/rect_core_layout.png` and `doc/monitor_layout.png` from the built GDS |
| `make model` | the model bench alone at tt: block runs, fit, prediction and the transistor reference |
| `make model-records` | model records at every corner into `build/records/`: VOUT and efficiency from -20 to 0 dBm into 1 MΩ and 250 kΩ, trips against trim code, and transistor points at tt beside the model (about 32 minutes on four cores; results in `doc/design_notes.rst`, Model records) |
| `make plots` | redraw the datasheet plots `doc/vout_vs_power.png` and `doc/trips_vs_code.png` from `build/records/` |
| `make loss` | per-device loss breakdown of the schematic core at ss_cold, -14 dBm and ff_hot, -10 dBm |
| `make crossings` | each block's shortest bench at the five crossings of the ranges (`benches/crossings.toml`) |
| `make trim-temperature` | trimmed trips of codes 7 and 8 at 0, 27 and 70 C |
| `make limiter-fast-rise` | the limiter's peak VOUT for 200 µA ramped in over 1 µs, at every corner |
| `make dead-start` | a dead tag at -14 dBm into 1 MΩ from every node at 0 V until PG rises, at every corner (`benches/dead_start.toml`) |
| `make pg-rearm` | the harvested sag continued below the brown-out trip and back to -14 dBm, at every corner (`benches/pg_rearm.toml`) |
| `make pg-fall-rate` | PG's delay against the rate of a falling or rising VOUT, at every corner (`benches/pg_fall_rate.toml`) |

| Folder | Contents |
|---|---|
| `cells/` | one leaf cell a file, and the tops |
| `benches/` | ngspice decks, the L-match, configurations of the benches that run outside CI, and `run.py`, which drives the command benches (`rectifier.py`, `monitor.py`, `limiter.py`, `model_runs.py`) |
| `model/bukwell/` | the harvester model (`harvester.py`), the comparator noise estimate (`noise.py`), measurements, trim rule, divider generator, table generator, run helpers |
| `model/trim_code.py` | the production trim command |
| `signoff/` | configurations (`bukwell.toml` of kind models, `rect_core.toml` and `blocks.toml` of kind analog), locked limits (copied), pending list |
| `layout/` | a script a drawn cell (`rect_core.py`, `bias.py`, `vref.py`, `pg_comp.py`), their shared helpers `kit.py`, and `plot.py` |
| `tests/` | unit tests; `cases/` holds inputs written here, `faults/` the planted faults |
| `doc/` | datasheet, design review, design notes, layout plot, `plots.py` for the datasheet plots |

### Production trim

Each part is trimmed from its untrimmed rising threshold, measured at 27 C with TRIM[3:0] at 1000.
`model/trim_code.py` takes that threshold and prints the code chosen by the rule in
`model/bukwell/trim.py`, the bits of TRIM[3:0] with TRIM3 first, and the predicted trimmed rising threshold
at 27 C. It needs only Python 3.11 or later (no venv) and runs from any folder.

```
$ model/trim_code.py 1.2154
code 7  TRIM[3:0] 0111  trimmed rise 1.1884 V at 27 C
```

The threshold is one decimal number in volts, optionally followed by the unit V or mV, either joined to
the number or as a second word (`1.2154`, `1.2154V`, `1215.4mV` and `1215.4 mV` are the same part). No
other unit or exponent is accepted. Codes 15 and 0 bound the trim range, so a threshold from 1.0030 to
1.5078 V gets a code whose predicted rise lies within pg_rise_trimmed (1.16 to 1.24 V).

Every error prints one line on stderr, nothing on stdout, and exits with status 1. A part outside the trim
range is refused with no code, and a millivolt reading without its unit is rejected as outside any working
part:

```
$ model/trim_code.py 1.6
trim_code: untrimmed threshold 1.6 V is out of the trim range, the best code gives 1.31574 V, outside 1.16 to 1.24 V
$ model/trim_code.py 1215.4
trim_code: untrimmed threshold 1215.4 V is outside any working part
$ model/trim_code.py abc
trim_code: not a threshold: 'abc' (give 1.2154, 1.2154V or 1215.4mV)
```
