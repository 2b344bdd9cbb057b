# hoytrim

hoytrim sizes, draws and signs off `trimamp`: a microwatt, fully differential
gain stage on sky130A for sensor-bridge front ends. A 7-bit code trims its
gain from 0.9 to 1.1 in 128 equidistant steps, through two R-2R ladders of
res_xhigh_po units, a sign multiplexer and a folded-cascode amplifier. It
follows the paper "Digitally Adjustable Differential Gain Stage" (Gradišek and
Strle), sections 2.1 to 2.4.

## Set-up

On a fresh machine two commands do all the set-up:

    make          # the main job: gm/ID tables, ladder solver, netlists, layout, layout check and sign-off
    make test     # the tests

Both create the Python virtual environment (`.venv`, from the pinned
`requirements.txt`) that they need.

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). It judges what
  hoytrim builds: DRC, LVS, extraction and the specification's rows over its
  corners. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
  means that all that failed is on the pending list, `signoff/pending`.
- ngspice, Magic, Netgen and KLayout, which `signoff` and the tests run.
- spicelib (pinned in `requirements.txt`). `hoytrim/spice.py` starts every
  ngspice run of the project through its NGspiceSimulator, in a folder of its
  own on one thread and without a time limit, with the kit's own simulator
  mode (`set ngbehavior=hsa`, `set ng_nomodcheck`) in the run's `.spiceinit`.
  Its RawRead reads the binary raw files that the benches write.
- GNU time (`/usr/bin/time`, apt package `time`), which times the weight
  bench.
- The sky130A process kit under `$PDK_ROOT`.

## What is built

| part | source | built file |
|---|---|---|
| gm/ID tables of nfet_01v8 and pfet_01v8 | `hoytrim/gmid/sweep.py`, `templates/benches/gmid_sweep.sp.j2` | `tables/*.tsv` (committed), rebuilt in `build/tables` |
| gm/ID lookup, the sizers' import | `hoytrim/gmid/table.py` | |
| gm/ID reports and plots | `hoytrim/gmid/report.py` | `doc/gmid.md`, `doc/gmid/*.png` |
| ngspice runs and raw files | `hoytrim/spice.py` | one folder a run under `build/runs` |
| ladder solver: equation (1), nodal solution, Pelgrom sizing, end-gain budget | `hoytrim/ladder.py`, `hoytrim/solver.py`, `design/ladder.inputs.toml` | `design/ladder.json` (generated, committed) |
| switches, sign multiplexer and bit drivers, sized by simulated R_on and leakage | `hoytrim/switches.py`, `templates/benches/switch_ron.sp.j2`, run by the ladder solver | `design/switches.json` (generated, committed) |
| cells switches, mux and rnet (schematics) | `templates/cells/*.spice.j2`, `hoytrim/netlist.py` | `build/cells/*.spice`, committed as `netlists/*.spice` |
| amplifier sizer: folded cascode, CS outputs, Cc, Rz, C_FB and CMFB by gm/ID | `hoytrim/tia.py`, `design/tia.inputs.toml` | `design/tia.json` (generated, committed) |
| cells ota, cmfb and trimamp (schematics) | `templates/cells/*.spice.j2`, `hoytrim/netlist.py` | `build/cells/*.spice`, committed as `netlists/*.spice` |
| AC model of the network, R_U over temperature | `hoytrim/network.py` | |
| amplifier study bench: op, DM and CM loop probe, 2 kHz gain, supply, start-up (study only) | `templates/benches/tia_study.sp.j2`, `hoytrim/study.py`, `hoytrim/probe.py`, `hoytrim/checks/startup.py` | one folder a corner under `build/runs/tia` |
| DNL judge | `hoytrim/checks/dnl.py` | |
| 128-code study bench of rnet, ideal amplifier, and rnet's supply current (study only, not a signed-off block) | `templates/benches/codes.sp.j2`, `templates/benches/rnet_supply.sp.j2`, `hoytrim/codes.py` | one run a corner under `build/runs/codes`, with `summary.txt` |
| weight bench: time and memory of one load and op of the whole block, its supply and state at every corner | `templates/benches/weight.sp.j2`, `hoytrim/weight.py` | one folder a corner under `build/runs/weight` or `build/runs/supply` |
| res_xhigh_po unit | `hoytrim/layout/res.py` | a cell of the array |
| resistor array `rarray` | `hoytrim/layout/rarray.py` | `build/gds/rarray.gds` |
| its schematic | `templates/cells/rarray.spice.j2`, `hoytrim/netlist.py` | `build/cells/rarray.spice`, committed as `netlists/rarray.spice` |
| own layout check (dummy ring, centroids) | `hoytrim/checks/layout.py` | its report, printed by `make check-layout` |
| sign-off configuration | `signoff/trimamp.toml` | `build/signoff/trimamp/report.json` |

What the specification asks for and is not built or met yet is listed, with
its reason, in `signoff/pending`; CI prints it. `doc/design_review.rst` holds the
project's review table; the other documents of `doc/` describe the array,
the ladder, the gm/ID tables, the switches and their 128-code study, the
end-gain study, the own layout check, the network's AC model and the
amplifier.

## Commands

    make tables     # sweep both devices at every process and temperature into build/tables,
                    # then hold them against the committed tables/ (doc/gmid.md)
    make tables-commit  # the same sweep, copied over tables/ (never in CI)
    make gmid-report    # plots and figures of doc/gmid.md
    make size       # solve the resistor network into design/ladder.json ("Resistor network of trimamp"), size the amplifier into design/tia.json ("Amplifier of trimamp") and re-run the network's budget with its loop gains
    make netlists   # render build/cells/*.spice from the design record
    make netlists-commit  # the same, copied over netlists/ (never in CI; signoff holds them equal)
    make layout     # draw build/gds/rarray.gds
    make check-layout  # own check of the array's dummy ring, centroids and input shield ("Own layout check of the resistor array")
    make signoff    # signoff run signoff/trimamp.toml
    make endgain    # study "End gains under resistor mismatch": 400 samples at tt and at ss_cold_lv
    make codes      # all 128 codes of rnet at the 13 corners, ideal amplifier, and rnet's supply current ("Switches and sign multiplexer of trimamp", sections 3 and 5)
    make codes-b5-narrow  # the same with the planted bug b5_switch_narrow applied to a copy of the switch record (section 4)
    make weight     # time and memory of one load and op of the whole block at tt (section 6)
    make supply     # the whole block's supply current and state at the 13 corners (section 5)
    make study      # the amplifier on rnet at the 13 corners, with the start-up states ("Amplifier of trimamp", sections 4 to 9)
    make study-tc   # the same at the -40 and 125 C corners with R_U by the model card (section 8)
    signoff lock    # compare the locked specification files with the project's copies
    .ci/run         # what CI runs
