# DROVA

DROVA is a Tcl library of Magic layout primitives for the SKY130 process, and the analog blocks built from it. Each primitive is drawn by its own generator for least area and for matching, from the kit's 1.8 V MOS devices (nfet_01v8, pfet_01v8 and their lvt variants), cap_mim_m3_1, res_xhigh_po and pnp_05v5. No kit cell or kit generator output is instanced.

The first block is a CMOS differential difference current conveyor (DDCC), used as the current-mode read-out of a compute-in-memory column. Its X terminal holds the bitline at vY1 - vY2 + vY3 and conveys the column current to the Z+ and Z- outputs. The next release adds an 8-row column, a four-PNP log-antilog normaliser and a programmable adder/subtractor.

## 1 Commands

Two commands build and check everything. Both first run `make deps`, which installs the four pinned Debian packages of section 3 (tcl8.6, tcllib, make and patch) where the installed version differs, checks that Magic, Netgen, KLayout, xschem, ngspice and signoff are on the PATH, and checks that `$PYTHON_EXE` names a Python with the klayout module. Nothing is installed from PyPI.

| command | action |
|---|---|
| `make` | builds every layout, netlist and testbench deck, and runs `signoff run` on every configuration |
| `make test` | runs the unit tests and the layout rule script's cases, then `signoff run` on every configuration, then the area comparison, the gm/Id tables and the bias reference's characterisation with their tests, and prints signoff/pending |

The further targets are listed below.

| target | action |
|---|---|
| `make layouts` | every primitive test instance as build/cells/NAME.mag and .gds |
| `make netlists` | LVS netlists from the xschem schematics, in build/netlists/ |
| `make views` | copies the built cell files over the committed ones in cells/ |
| `make rules` | the layout rule script's cases (tests/guard_dummy.tcl), drawn in Magic and judged from their GDS |
| `make areas` | own areas beside the kit generators' (doc/areas.tcl) and their check against sign-off |
| `make benches` | ngspice decks from the xschem testbenches under benches/, in build/benches/ |
| `make gmid` | gm/Id tables of the four 1.8 V MOS devices at nine conditions in build/gmid/, and their tests (doc/gmid.rst) |
| `make xref` | the DDCC's bias reference at 23 conditions, from two supply ramps and over 30 mismatch samples, its factor table in build/xref/factors.tbl and its tests (doc/ddcc_reference.rst) |

CI runs `.ci/run`, which installs the pinned packages, sets an empty HOME and calls `make test`.

## 2 Sign-off

The sign-off command `signoff` judges the built views. It runs the kit's DRC (KLayout deck and Magic's full rules), Magic extraction with Netgen LVS, parasitic extraction, the project's testbenches on the extracted netlists over corners and mismatch, the committed-view comparison and the planted faults. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list, signoff/pending, which `make test` prints and which must be empty before a release.

The configurations are signoff/primitives.toml (the primitives' test instances) and, later, signoff/ddcc.toml. Each includes its locked limits file, which is copied unchanged from the specification's lock. The locked rows unguarded_devices and missing_dummies judge the figures of the project's layout rule script, rules/guard_dummy.py, on every test instance (doc/primitives.rst section 9), and four planted faults under tests/faults must fail them. signoff/primitives.toml adds two rows of the project's own, net_balance and coupling_balance, which hold the wiring of every matched pair to 5 % (doc/primitives.rst section 3.5).

## 3 Tools

The project needs the tools below. All but the Debian packages come with the machine.

| tool | use |
|---|---|
| Magic 8.3 | runs the generators, writes .mag and GDS, extracts for LVS |
| Netgen | LVS, run by `signoff` |
| KLayout | DRC deck run by `signoff`, layout pictures |
| Python with the klayout module (`$PYTHON_EXE`) | the layout rule script |
| xschem | schematics and their netlists |
| ngspice | testbenches, run by `signoff`, and characterisation runs through benches/spice.tcl |
| signoff | the project's sign-off |
| tclsh 8.6, tcllib, make, patch | Debian packages, pinned in .ci/deps |

A Python virtual environment with pinned CACE and pytest is to come with the CACE datasheet of the DDCC. Nothing in the project imports either yet (the unit tests and the wiring-balance script are Tcl, and the layout rule script imports only klayout and the standard library), so neither is installed.

## 4 Layout of the repository

The repository is organised by design view.

| folder | contents |
|---|---|
| lib/ | the generators (`package require drova`), one Tcl file each, common helpers, the MOS row helper (mos_row.tcl), and rules.tcl with the kit rule values |
| cells/ | each test instance's script and its generated, committed .mag |
| xschem/ | schematics of the test instances and of the DDCC's bias reference (written by xschem/ddcc_xref.tcl) |
| benches/ | xschem testbenches, the ngspice runner for named conditions (spice.tcl, conditions.tcl) and the characterisation scripts of the gm/Id tables and the bias reference |
| rules/ | the project's own layout checks: guard_dummy.py (guard rings and dummies, from the GDS) and balance.tcl (the wiring balance of matched pairs) |
| signoff/ | sign-off configurations, the locked limits files and the pending list |
| tests/ | unit tests (tests/run.tcl) and the rule script's tests (tests/guard_dummy.tcl), their inputs in tests/cases, the planted faults in tests/faults |
| doc/ | the primitive reference, the gm/Id tables, the bias reference's datasheet, the area script, a deck for the MiM unit's capacitance and the project's design review |
| .ci/ | CI entry point and the package list |

Built files go under build/, which is never committed. GDS, extracted netlists, waveforms and logs are never committed.

## 5 Using the library

The generators run inside Magic with the sky130A technology loaded.

```tcl
lappend auto_path [file join $checkout lib]
package require drova
load mypair -silent
set ports [drova::pair_cc {device nfet_01v8_lvt w 2 l 1 nf 8 rows 2 source split}]
```

Each primitive NAME has NAME_defaults, NAME_check (validates and snaps a parameter dictionary, and fails with a message on a value out of range), NAME_draw (paints with the boundary's lower-left corner at the origin and returns the port boxes) and NAME, which chains them. NAME_shapes returns the geometry without painting, for composing several primitives in one cell. doc/primitives.rst lists the parameters and ports.
