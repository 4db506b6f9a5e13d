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

All figures are schematic figures from one `signoff run signoff/bukwell.toml` of this revision (the
full CI run; nothing is drawn or extracted yet). A figure at ss_cold or ff_hot is given where the row runs
there. Rows with mismatch give the range over 30 fixed-seed samples. The monitor rows (pg_trim, trim_range,
pg_range, iq and pg_sag) come from `signoff sim` runs of those benches after the cross-coupled comparator
and the brown-out re-arm went in.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| vout_m14dbm_1meg: drift from 1.25 V, -14 dBm, 1 MΩ | ≥ 0 mV/µs | 13.0 | fails: window 8.7 mV below the hold | 12.9 | rect_m14 | open at ss_cold |
| eff_m10dbm_250k: drift from 1.2247 V, -10 dBm, 250 kΩ | ≥ 0 mV/µs | 20.9 | 2.9 | fails: window 30.8 mV below the hold | rect_m10 | open at ff_hot |
| comp_over_base: compensated over baseline output | ≥ 1.3 | 11.0 (1.58 V over 0.144 V) | | | rect_ratio | met |
| vout_0dbm_1meg: mean VOUT at 0 dBm | ≤ 1.95 V | 1.737 | 1.821 | 1.659 | rect_p0 | met |
| vout_m17dbm_1meg (stretch): drift from 1.25 V, -17 dBm | ≥ 0 mV/µs | fails: window 15.7 mV below the hold | | | rect_m17 | printed |
| main_tt: PG over VOUT, whole harvester, -14 dBm | ≥ 0.9 | 1.00 (VOUT 1.293 V, 4.2 % efficiency) | | | whole | met |
| main: the same at every corner | ≥ 0.9 | 1.00 | 0.00 (VOUT 1.133 V) | 1.00 | whole | open at ss_cold |
| pg_rise_trimmed | 1.16 to 1.24 V | 1.186 to 1.214 | 1.192 to 1.216 | 1.175 to 1.202 | pg_trim | met |
| pg_hysteresis | 60 to 160 mV | 83.6 to 112.2 | 71.2 to 99.9 | 74.3 to 102.2 | pg_trim | met |
| pg_untrimmed_sigma (printed) | none | 27.9 mV | 28.7 mV | 26.9 mV | pg_trim | printed |
| trim_span | ≥ 400 mV | 410.5 | | | trim_range | met |
| trim_step | ≤ 28 mV | 27.65 | | | trim_range | met |
| pg_low: highest PG/VOUT below the trip | ≤ 0.1 | 7.4e-5 | 8.0e-5 | 1.6e-5 | pg_range | met |
| pg_high: lowest PG/VOUT above the trip | ≥ 0.9 | 0.999 | 0.998 | 1.000 | pg_range | met |
| iq_1v5: monitor, reference and limiter current | ≤ 400 nA | 237.5 | | | iq | met |
| limiter_phase_margin: least of 31 cases | ≥ 45° | 60.9 | 49.3 | 52.3 | lim_loop | met |
| bias_startup: bias after a 10 ms ramp | ≥ 2 nA | 15.0 | 12.5 | 19.0 | bias_start | met |
| model_agreement | ≤ 8 % | | | | model | the model is not built yet |

Rows of the project's own configuration, from the second review of the plan:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| step_peak: peak VOUT, -14 to 0 dBm | ≤ 1.95 V | 1.854 | 1.898, still rising at 8,000 cycles | 1.782 | rect_step_rise |
| dead_peak: peak VOUT, dead tag at 0 dBm | ≤ 1.95 V | 1.044 | 1.194 | 0.918, still rising with VREF at 12,000 cycles | rect_step_dead |
| fade_margin: least VOUT above the falling trip, 0 to -14 dBm | ≥ 0 mV | 511 | 641 | 380 | rect_step_fade |
| fade_pg: PG/VOUT through the fade | ≥ 0.9 | 1.000 | 1.000 | 1.000 | rect_step_fade |
| pg_fast_rise: PG/VOUT on fast rises to 1.05 and 1.15 V | ≤ 0.1 | 2.4e-6 | 2.0e-5 | 6.0e-6 | pg_range |
| sag_pg_low: PG/VOUT held below the trip after sags to 0.3 to 0.97 V | ≤ 0.1 | 1.8e-3 | 1.2e-2 | 3.4e-4 | pg_sag |
| sag_pg_high: PG/VOUT after the ramp above the trip that follows | ≥ 0.9 | 0.9997 | 0.9996 | 1.000 | pg_sag |
| bias_start_dc: bias after a 10 s ramp | ≥ 2 nA | 15.0 | 12.5 | 19.0 | bias_start_slow |
| bias_restart: bias after a sag to 0.3 V | ≥ 2 nA | 15.0 | 12.5 | 19.0 | bias_start_slow |
| limiter_clamp: settled VOUT at 100 uA, 30 samples | ≤ 1.95 V | 1.658 to 1.830 | 1.741 to 1.926 | 1.581 to 1.749 | lim_clamp |
| gate_parity: forward over reverse charge, one PMOS stage | ≥ 1 | 4.22 | | | rect_stage |
| conversion_m14 (printed budget) | ≥ 6.1 % | 9.68 | 3.93 | 11.56 | rect_match |
| conversion_m10 (printed budget) | ≥ 8.4 % | 11.13 | 9.88 | 6.55 | rect_match |

The three open corner rows come from the rectifier, which is short of current at ss_cold (-14 dBm) and
ff_hot (-10 dBm). Three recorded attempts are in `doc/design_notes.rst`; `signoff/pending` gives each
open item with its reason. The iq, lim_loop and lim_clamp figures come from `signoff sim` of those benches
at each corner, after the limiter gained its dead-tag pull-down, release detector and 1:1 pull-down path.
The rect_step rows run on the extracted core. dead_peak misses at ff_hot, where the clamp still follows the
settling VREF at 12,000 cycles, and step_peak at ss_cold, where VOUT still rises at 8,000 cycles.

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
| rect_core | `cells/rect_core.spice` | twelve-stage level-3 back-compensated Dickson: nfet_01v8 devices 1 to 3 with gates on node k+3, pfet_01v8 devices 4 to 11 with gates on node k-4, each in its own n-well on its source, diode-connected device 12, cap_mim_m3_1 pump capacitors; drawn by `layout/rect_core.py` (7,700 µm²), and every bench simulates its extraction |
| rect_base | `cells/rect_base.spice` | the same devices and capacitors, diode-connected (baseline) |
| cstore | `cells/cstore.spice` | 50 pF of cap_mim_m3_1 |
| bias | `cells/bias.spice` | cascoded beta multiplier in weak inversion with res_high_po, a start-up that works at DC, mirrors for vref, pg_comp and limiter |
| vref | `cells/vref.spice` | diode-connected nfet_01v8 under res_high_po, fed the PTAT current |
| divider | `cells/divider.spice` | 36 MΩ res_high_po string with 16 power-good sub-taps and TAP_LIM, MIM bypass; written by `model/bukwell/divider.py` from the trim table |
| pg_comp | `cells/pg_comp.spice` | 4-level trim tree, comparator with a cross-coupled load (diode pair and cross pair), gain stage, ready delay that holds PG low until VREF has settled and re-arms on a brown-out |
| limiter | `cells/limiter.spice` | one-stage amplifier with a tail that follows a replica of the shunt current and grows on a fast VOUT rise, lead capacitor, gate leaks whose strong part is switched by a logic-level enable once the bias runs, nfet_01v8 shunt |
| bukwell, monitor | `cells/bukwell.spice` | tops that wire the leaves; never listed to signoff |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges
every row of `signoff/bukwell.toml` and of the specification's locked limits, which that file includes.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which CI prints at the end of every run, with the reason for each row.

## Use

On a fresh machine with the PDK, ngspice, Magic, netgen and signoff (the `chip` image), two commands do
everything. Both make their own Python venv under `build/venv` first.

- `make` draws and extracts rect_core, then runs the whole harvester at -14 dBm into 1 MΩ at the typical
  corner, trimmed by the production rule. It prints the cycles until PG rises, PG over VOUT, and the settled
  VOUT with its efficiency, taken from three holds that bracket it. It takes about 20 minutes on
  one core.
- `make test` builds the gm/ID, leakage and inverter delay tables, runs the unit tests, draws rect_core,
  then runs `signoff run` on each configuration in `signoff/`, and prints the pending list whatever the
  result. `.ci/run` installs what this needs (make and the Python venv module) and runs it.

Longer records and the layout have targets of their own:

| Target | What it does |
|---|---|
| `make gds`, `make extract` | draw rect_core into `build/gds/`, extract it into `build/extracted/` |
| `make plot` | redraw `doc/rect_core_layout.png` from the built GDS |
| `make loss` | per-device loss breakdown of the schematic core at ss_cold, -14 dBm and ff_hot, -10 dBm |
| `make crossings` | each block's shortest bench at the five crossings of the ranges (`benches/crossings.toml`) |
| `make trim-temperature` | trimmed trips of codes 7 and 8 at 0, 27 and 70 C |
| `make limiter-fast-rise` | the limiter's peak VOUT for 200 µA ramped in over 1 µs, at every corner |

| Folder | Contents |
|---|---|
| `cells/` | one leaf cell a file, and the tops |
| `benches/` | ngspice decks, the L-match, and `run.py`, which drives the command benches |
| `model/bukwell/` | measurements, trim rule, divider generator, table generator, run helpers |
| `signoff/` | configurations (`bukwell.toml` of kind models, `rect_core.toml` of kind analog), locked limits (copied), pending list |
| `layout/` | `rect_core.py`, which draws rect_core into `build/gds/rect_core.gds`, and `plot.py` |
| `tests/` | unit tests; `cases/` holds inputs written here, `faults/` the planted faults |
| `doc/` | design review, design notes, layout plot |
