# Cravel

Cravel writes aged Liberty models and derate tables for the ASAP7 flip-flops, latches and clock gates. The fresh timing tables of each cell are simulated in full with ngspice, over slew, load and wire length. The aged state, a threshold shift per device polarity, is simulated at a few points of each table, and the other aged points are predicted from the fresh table through the aged-to-fresh ratio and, with a wire, through the driver resistance and the wire sensitivity alpha. Every number in a written library comes from the project's own ngspice runs. The platform Liberty supplies only units, thresholds, templates and index grids.

## 1 Set-up

The two commands below do all the work on a fresh machine of the project's kind.

| Command | What it does |
|---|---|
| `make` | builds the crate and the full library in `build/full`: the fresh `lib/cravel_tt.lib`, and for each committed profile (`eol_bti`, `static_nbti`, `duty_nbti`) the aged `lib/cravel_tt_<profile>.lib`, the derate table `derate/cravel_tt_<profile>.csv`, the SDC `sdc/cravel_tt_<profile>.sdc` and the misses `misses/cravel_tt_<profile>.txt`; then it runs the capacitance, gate-offset and settle-window checks and the `both_50mv` profile case on its six cells, and `signoff` on every library (`make signoff-full`) |
| `make test` | unit tests, the project's checks, both `signoff` runs whole on the CI sample, and the pending list |

The full library holds the six cells DFFHQNx1_ASAP7_75t_R, DFFHQNx3_ASAP7_75t_L, SDFHx2_ASAP7_75t_R, DHLx2_ASAP7_75t_R, DLLx1_ASAP7_75t_SL and ICGx1_ASAP7_75t_R, and is built before a release. CI builds the sample DFFHQNx1_ASAP7_75t_R, DHLx2_ASAP7_75t_R and ICGx1_ASAP7_75t_R in `build/`, which covers the flip-flop, latch and clock-gate stimuli and both load grids. Both builds share the pass cache `build/cache`, so passes simulated for one are not simulated again for the other.

`make libs PROFILES="eol_bti static_nbti"` builds one aged library per profile beside the fresh one, and `make libs PROFILE=duty_nbti` one profile alone. The profiles and their forms are described in `doc/profiles.rst`. `.ci/run` runs `make test`, which calls its stages (unit, libs, checks, misses, signoff, passes, pending) one by one on the profiles `eol_bti` and `static_nbti` and prints the time of each. The unit stage is `cargo test --release`, which also runs the tests in `tests/*.rs` against the built binary. `make checks` runs the project's own checks, which are listed in `doc/characterisation.rst`, `doc/wires.rst`, `doc/outputs.rst` and `doc/profiles.rst`. `make misses` prints the misses list of each library and fails on a miss that does not stand on the pending list. A misses line names an arc left out of the library, an invariant of a written arc (a measured alpha outside the reference's model), or a timed path, as `doc/outputs.rst` describes. `make bench` times a fixed sample of passes, and `make samples` copies the built libraries into `lib/`.

A timing pass steps finely only inside its measured edges and around its input ramps, as `doc/characterisation.rst` section 2.4 describes, and `make check-control` compares its fresh tables with those of the fixed step at the half-step points. Every CI time in the documents is given with the `make bench` figures of the machine that ran it and scaled to a DFFHQNx1 bench of 2.08 s a pass of the fixed step (section 4.5). While the scaled 2-core time exceeds 60 minutes, `signoff/pending` holds the row `budget:ci`.

### 1.1 Pass ledger

CI must finish in 60 minutes on 2 cores, where one pass costs 1 to 3 s, so every pass that `make test` simulates is recorded in a ledger. When `CRAVEL_LEDGER` names a folder, each cravel process appends a line to `<folder>/<pid>.tsv` for every pass that ngspice runs, and none for a pass found in the cache. The lines of one script are appended in one write when it finishes, so concurrent processes never interleave them. `make test` empties `build/ledger` first and names each stage in `CRAVEL_STAGE`. A process given a ledger without a stage fails at start. The ledger path is absolute, so the fault copies that `signoff` builds under `/var/tmp` add to the same ledger when the environment reaches them.

A ledger line holds the tab-separated fields below.

| Field | Contents |
|---|---|
| stage | `CRAVEL_STAGE` |
| purpose | cravel subcommand and kind of pass (`check settle fresh`, `cell aged`) |
| cell | cell of the deck, or the design of a timed path |
| seconds | ngspice wall time of the script divided by its pass count |
| hash | pass hash, or the hash of the path deck |

The kind is taken from the pass and its deck, as listed below.

| Kind | Pass |
|---|---|
| `fresh` | timing pass without gate offsets |
| `aged` | timing pass with gate offsets |
| `reference` | timing pass on a DELVTRAND reference netlist (gate-offset check) |
| `capacitance` | charge drawn by an input over a ramp |
| `rc-capacitance` | input driven by a step through a resistor |
| `ladder` | bare wire ladder |
| `path` | transistor-level run of the timed path |

The `passes` stage runs `cravel check passes --ledger build/ledger --list tests/cases/ci/passes.tsv`. It prints the passes and ngspice seconds of every stage and purpose with a total per stage, and fails when a stage and purpose simulated more passes than the list allows, is not listed, or is listed and simulated none. A count below the list is printed as a note, because the two processes of `check-concurrent` race for the same passes. A garbled line in the ledger or the list fails with its file and line. An empty or missing ledger folder fails too. A change that adds passes must write the list again from a full `make test` with `cravel check passes --ledger build/ledger --write tests/cases/ci/passes.tsv`, and update the stage totals of the unit test `committed_list_stage_totals` in `src/ledger.rs`.

## 2 Tools

The tools below must be on the PATH. None of them is installed from a registry, because each ships with the machine image.

| Tool | Used for |
|---|---|
| Rust (cargo) | the `cravel` crate (clap, nom, nalgebra, rayon, serde, toml, sha2) |
| ngspice 45 with OSDI | every simulation, with `$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi` |
| `signoff` | sign-off of the written libraries |
| OpenSTA (`sta`), Yosys | reading the written Liberty, SPEF and SDC files, the timed path and the mapping of a small counter (`make check-path`, `make check-mapping`), and the Liberty reading of `signoff` |

`signoff` is the project's sign-off. A library is signed off only when the last line of `signoff run` reads SIGNOFF PASS. The configurations are `signoff/cravel.toml` (fresh library against the kit netlists and tables) and `signoff/cravel-aged.toml` (each aged library against the DELVTRAND reference netlists of its profile, one corner `tt_<profile>` per profile) for the CI sample, and `signoff/cravel-full.toml` and `signoff/cravel-aged-full.toml` for the full library. Each includes a locked limits file that must not be edited.

The kit is read from `$PDK_ROOT/asap7` and the platform from `$FLOW_HOME/platforms/asap7`. Nothing under either is copied into the repository.

## 3 Layout

The repository holds the sources and inputs listed below.

| Path | Contents |
|---|---|
| `src/` | the crate |
| `decks/` | ngspice control-script and pass templates |
| `sta/`, `synth/` | OpenSTA scripts of the timed path and the mapped counter, and the Yosys mapping script |
| `cells/`, `profiles/`, `wires/` | cell definitions, ageing profiles and wire models |
| `signoff/` | `signoff` configurations, the locked limits and the pending list |
| `lib/` | small Liberty samples, rebuilt and compared by `signoff` |
| `tests/cases/`, `tests/fixtures/`, `tests/faults/` | inputs written for the tests, platform lines copied for them, and planted faults |
| `doc/` | datasheet, measured figures and the design review |

## 4 Open items

`signoff/pending` is the one list of figures and parts not met yet. CI prints it. No release is cut while it holds a row. An arc that misses its bounds at the verification set is left out of the aged library and stands on the list with its measured error, and a cell with no arc left is listed as absent from that library. While such a row stands, the aged `signoff` runs end in SIGNOFF OPEN, and the aged library is not signed off. A measured alpha outside (0, 1] leaves its arc in the library and stands on the list under `invariant:alpha:<cell>/<arc>/<profile>`, with the arc's worst figure and its length; `signoff` does not read that row, so the runs can end in SIGNOFF PASS while it stands, but no release is cut. The measured alpha is read at every length of the derate table's wire grid (25, 50, 100 and 200 um, and any length the table gains) at each slew and load that the wire stages age, and `make misses` in CI, `make all` on its six cells and `make check-profile-cases` on each profile case fail on a line that has no row, or on a row whose figure or length is not that of the worst line. The list holds ICGx1 CLK->GCLK under every committed profile and DFFHQNx3 CLK->QN under every committed profile and `both_50mv`, each worst at 25 um.
