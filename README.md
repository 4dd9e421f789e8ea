# strakel

strakel is a library of dynamic comparator cells for IHP SG13G2 at 1.2 V, with the Python tool that draws, checks and characterises them. The cells implement the look-behind comparator of *CMOS Comparators for High-Speed and Low-Power Applications* (Section IV) and its pass-gate ripple (Section III), sized for sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um. They are meant for the pipelined 16-bit comparator cmp16 of an event-match block.

## Cells

Every cell is double height (0.48 x 7.56 um site `DoubleSite`, two kit rows), with VSS on Metal1 at both outer edges and VDD in the middle, wells and substrate tied inside the cell, and pins on Metal1 only.

| Cell | Function | State |
|---|---|---|
| lbbit_1 | dual-rail look-behind bit slice: G = !A & B & !EQIN, EQO = !EQIN & (A ~^ B), EQON = !(EQI & (A ~^ B)), with EQIN = !EQI | drawn and characterised; meets the plan's chain targets at typ (benches/lbbit_chain.sp); smaller than its kit equivalent, with a slower slowest arc at 6 fF (pending) |
| dor8_k2 | footed dynamic OR8, strong keeper (W = 0.60 um), pull-down network inside a closed p+ ring | drawn in both rows at 13 sites and characterised; misses the 70 ps evaluate target (pending) |
| dor8_k1, dor8_nk, dor4_k2 | dynamic OR8 with a weak keeper and with none, dynamic OR4 | not drawn |
| pgbit_1 | pass-gate ripple slice | not drawn |
| ckpd_4 | precharge clock driver, drive 4, PCK = !CK | drawn and characterised; slower than sg13g2_inv_4 into 6 fF (pending) |
| ckpd_8 | precharge clock driver, drive 8, PCK = !CK | not drawn |
| dlatn_1 | capture latch, transparent while GN is low | drawn and characterised |

Each drawn cell has a datasheet in doc/cells/, and lib/typ, lib/slow and verilog/ hold its Liberty and Verilog views. doc/comparison.rst sets every cell beside its kit equivalent. Everything of the plan that is not built or not met yet is a row in signoff/pending, with its reason.

## Requirements

| Tool | Use |
|---|---|
| Python 3.11 or later | the `strakel` package (jinja2 and the klayout module come from PyPI) |
| Magic 8.3 | draws every cell from its Tcl template, writes GDS and LEF |
| xschem | netlists the schematics |
| Icarus Verilog (iverilog, vvp) | simulates the Verilog bodies and cmp8 |
| OpenROAD and its flow scripts | `$FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl` gives the router's track pitches and pdn.tcl the power grid that `strakel grid` runs in `openroad` |
| ngspice 45, KLayout, Netgen | used by signoff |
| signoff | the project's sign-off command; it judges DRC, abutment, LVS, extraction, LEF, models and the planted faults |
| the IHP SG13G2 PDK | in `$PDK_ROOT/ihp-sg13g2` |

signoff is a tool this project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

## Commands

```
make          # set-up, strakel template, strakel build all, signoff extract, strakel char, signoff run
make test     # the same build and characterisation, then pytest, then signoff run signoff/strakel.toml whole
make lef      # copy the rebuilt LEF views into lef/ for a commit
make views    # characterise (about ten minutes), then copy build/lib and build/verilog into lib/ and verilog/ for a commit
```

| Command | Does | Writes |
|---|---|---|
| `strakel template` | reads the kit's LEF (rails, site, routing layer widths and spacings, Via1 landings), its GDS (NWell and pSD edges, which the LEF lacks), the rule values of its KLayout deck that the ring and well edges need (sg13g2_tech_default.json) and the flow's make_tracks.tcl (the router's track pitches) | tech/template.toml |
| `strakel build CELL...` or `all` | renders cells/CELL/CELL.tcl.j2, runs `magic -dnull -noconsole`, adds the pSD bands, netlists cells/CELL/CELL.sch | build/gds/CELL.gds, build/lef/CELL.lef, build/lef/DoubleSite.lef, build/schematic/CELL.spice |
| `strakel check all` or `CELL...` | runs `signoff run signoff/strakel.toml --only drc,abutment,lvs,pex,lef,original` and passes its output and exit status through | nothing of its own |
| `strakel picture all` or `CELL...` | draws build/gds/CELL.gds with KLayout and the kit's layer properties | doc/cells/CELL.png |
| `strakel pins all` or `CELL...` [`--lef PATH`] [`--timeout SECONDS`] | places each cell of lef/CELL.lef, or of the LEF that `--lef` names, at the seven offsets of the 0.48 um site grid against the platform's 0.42 um Metal2 tracks, unflipped (R0) and flipped in x (MY), and runs the detailed router's `pin_access` on the 14 placements in one `openroad -no_init -no_splash -exit -threads 1` run (strakel/pin_access.tcl). It prints, for each signal pin, the least number of access points and the offset (in sites) and flip of the first placement that has it, R0 at offsets 0 to 6 before MY, with the number of placements that share it. A pin that the search gives up on is disconnected, the search is run again, and the pin counts 0. The command exits non-zero when a pin has fewer than two access points, and fails when OpenROAD exits non-zero, prints an access or point line that does not parse, or runs longer than 300 s | build/pins/CELL/ |
| `strakel grid [--folder lef] [--lef CELL=PATH] [--pdn FILE]` | runs the platform's power grid in OpenROAD over every drawn cell placed under its TopMetal1 stripes, compares the Metal2 and Metal3 pads of every via stack with the cells' obstructions and pins, and prints the stacks, the pad sizes, every overlap and every gap under the spacing; exits non-zero on any overlap or gap (see Rail grid) | build/grid/ |
| `strakel char [CELL...] [--corner typ,slow]` | simulates the netlists that `signoff extract` wrote (build/extracted/CELL.spice) with the kit's models, one ngspice session in one thread per corner, the corners side by side, and writes whole Liberty libraries and the Verilog views with their specify blocks; prints the transient count of each corner and the wall time | build/lib/CORNER/CELL.lib, build/verilog/CELL.v, build/char/CORNER/ |
| `strakel compare [CELL...] [--corner typ,slow]` | reads, for each first-wave cell and corner, lib/CORNER/CELL.lib and the kit Liberty, and prints area, the slowest rise and fall arc, energy and leakage of the cell and of its kit equivalent at 96.6 ps input slew and 6 fF load as a reStructuredText table, walking lbbit_1 only through the input states that its legal pair (EQI ^ EQIN) allows; `--kit-only` leaves lib/ unread and `--candidates` adds every kit equivalent considered | nothing |
| `strakel sim cmp8 --a BITS --b BITS` | compiles the Verilog bodies and blocks/cmp8/cmp8.v in Icarus, runs one precharge and evaluate cycle, and prints the LT, Equal and EQ rows of Table I from bit 8 to bit 1, with cmp8's lt and eq. LT is read as the complement of each slice's `ltn` wire, Equal from `eql` and EQ from the slice's EQI pin. The command stops when a slice's EQIN is not the complement of its EQI | build/sim/cmp8/ |

signoff has no per-cell selection, so `strakel check CELL` checks that the named cells exist and then runs the drawn checks on the whole library.

`strakel sim cmp8 --a 11100010 --b 11110101` prints the rows of Table I of *CMOS Comparators for High-Speed and Low-Power Applications* (Section IV):

```
bits 8 to 1
A 11100010
B 11110101
LT 00010101
Equal 11101000
EQ 11110000
lt 1 eq 0
```

## Characterisation

`strakel char` takes each cell's kind and function from cells/NAME/char.toml and its ports from the extracted netlist. Every input is a straight ramp whose 20 to 80 % time is the table's slew, delays are taken from 50 % to 50 % and slews from 20 to 80 % of the corner's supply, as the Liberty header states. Corners come from signoff/strakel.limits.toml (typ: tt, 1.20 V, 25 C; slow: ss, 1.08 V, 125 C).

| Setting | Value |
|---|---|
| delay and energy grid | slews 0.0186, 0.0966, 0.3294, 1.263, 2.5074 ns; loads 0.001, 0.006, 0.0234, 0.0648, 0.18, 0.3 pF (kit index values, with 0.006 pF for the specify point) |
| extra points | the midpoint of each interval along the slews at 0.006 pF and along the loads at 0.0966 ns is simulated; where the worst delay there lies more than 2 % and 1 ps off the straight line, the midpoint joins the index |
| side states | every state of the other inputs that makes the output follow the input; a table takes, at each point, the slowest state on that edge, and its slew and energy go with it; an arc with more than two states is first run at the stated point and the four grid corners, and only the states that are slowest at one of them are run on the whole grid |
| non-unate inputs | one timing group for each sense, with a `when` that lists its states |
| constraint grid | 0.0186, 0.51636, 1.263, 2.5074 ns on both pins (the kit's 4 x 4 template) |
| constraint search | from the neighbouring grid point's value, widened by a quarter of half the change in the two ramps plus 15 ps, at most 4 widenings on each side, then 7 halvings; the first point of a table, which has no neighbour, and each pulse width search take 8 halvings |
| setup of dor8_k2 | D falling before PCK rises; the cell works while Z stays under 10 % of the supply; D0's table is searched in full, and each other input shares it when, at the first grid point, it works at D0's value and fails where D0 failed (otherwise it is searched in full) |
| setup and hold of dlatn_1 | D against GN rising, both edges of D; the cell works when Q ends within 10 % of the value it must store, and, for hold, never moves more than 45 % of the swing towards the new data |
| dor8_k2 PCK to Z | two timing groups: one whose `when` lists the eight states with one D high (evaluation is slowest there) and one with every D high (precharge is slowest there); the specify block adds an `ifnone` path with the larger of each |
| dor8_k2 D to Z | the eight inputs are one drawing, so they are screened together like side states and share the table of the slowest |
| clock pin energy | dor8_k2's PCK with every D low and dlatn_1's GN with D equal to Q, as input internal_power over the slew index |
| pulse width of dlatn_1 | GN low, both stored values, never shorter than the full GN ramp |
| internal energy | supply energy over the edge's window, less the supply current drawn just before the edge over the window, and less VDD times the charge C v(end) of every load that rose |
| pin capacitance | input charge over the swing at 0.0966 ns and 0.006 pF on each edge, the largest over the runs that toggle the pin |
| leakage | power of every source at the operating point of each listed state; a stored level is set with `.nodeset` |

A static cell whose inputs may not take every state names its legal states in char.toml as `legal`, a Liberty boolean expression over the inputs with the meaning of signoff's key of that name (the dual-rail lbbit_1 has `legal = "EQI ^ EQIN"`). Side states, toggles, leakage states and the runs that give pin capacitance then use legal states only, and a `when` lists legal states. Each term `X ^ Y` of the expression is a complementary pair, and its members are driven as one toggle: the second member makes the opposite edge on the same ramp, centred on the same time, so both cross 50 % together and the cell moves from one legal state to another. An output's arc is related to the member that its function names and is timed from that member, so lbbit_1's EQIN has arcs to G and EQO and its EQI only to EQON. The flip is simulated once for the arcs of both members, and its internal energy is shared among the outputs that switch in it. Each member's capacitance is the charge through its own source. `strakel char` refuses a legal expression that cannot be read, names a pin that is not an input, leaves no legal state or puts one pin in two pairs, and a `legal` on a dynamic cell or a latch. As in Liberty, `^` binds tighter than `&`.

verilog/NAME.v is the written body with a specify block whose delays are the typ Liberty's entries at 0.0966 ns and 0.006 pF, and whose setup, hold and width checks are its entries at 0.0186 ns on both pins, a negative setup or hold written as 0 (Verilog's `$setup` and `$hold` take no negative limit). Each line names the entry it claims, and `liberty.check_specify` compares them. OpenSTA gives every `when` group of one related pin the same weight in its power report, so an input with two sensitising states (lbbit_1's A and B to EQO) is reported at the mean of the two.

A missing tool, kit file or cell stops a command with a one-line message and a non-zero exit, and leaves nothing half written in tech/, lef/ or build/.

## Rail grid

The platform's pdn.tcl joins every Metal1 rail to each TopMetal1 stripe that crosses it with a via stack, and pdngen runs at floorplan, before any cell is placed. Neither pdngen nor the detailed router reports a stack that lands on a cell's own Metal2, so `strakel grid` places the cells under the stripes and compares the stacks with them.

strakel/rail_grid.tcl reads the kit's tech and cell LEF, DoubleSite.lef and each drawn cell's LEF, in that order, into `openroad -threads 1`. The floorplan has the flow's CoreSite and DoubleSite rows (`-additional_sites DoubleSite`) and tracks (make_tracks.tcl), 210 sites wide inside the platform's 17.5 um core margin, and as many rows as the placements need. pdngen then builds the grid of the pdn script, which is the platform's pdn.tcl unless `--pdn` names another (the flow's PDN_TCL). Every drawn cell is placed on the DoubleSite rows in each orientation that the detailed placer gives them (R0 and MY on R0 rows, MX and R180 on MX rows), with sg13g2_inv_1 on its left and sg13g2_nand2_1 on its right in both kit rows. In each orientation the cell is set once under the first VDD stripe and once under the first VSS stripe, at every 0.96 um (two sites) of the stripe's centre along the cell, so the 1.84 um pads cover each of its three rails from end to end. `check_placement` must pass.

The Metal2 and Metal3 boxes of every via of the power nets are compared with every instance's Metal2 and Metal3 obstructions and pin shapes, placed by the instance's transform. Shapes that overlap or touch are an overlap. A gap is judged by the tech LEF's SPACINGTABLE for the layer, taking the width of the wider shape and the parallel run length of the two. That is 0.21 um for the stacks' pads, and 0.24 um only beside a shape wider than 0.39 um along a run of more than 1 um.

The command stops with a one-line message when a LEF, the pdn script or `openroad` is missing, when OpenROAD or pdngen fails, when the grid has no via stack from Metal1, when a line of the results cannot be read, and when some orientation of a cell has a stretch of rail that no stack covers.

`strakel grid` was run on the committed LEF views of two commits: 5fca1a1, whose dor8_k2 and ckpd_4 still crossed the VDD rail in Metal2, and 4e7a207, where they cross in poly. It takes about 1 s in OpenROAD and 2 s in all.

| Result | 5fca1a1 | 4e7a207 |
|---|---|---|
| via stacks from Metal1 | 704 (302 under the core stripes, 402 under the ring) | 704 |
| Metal2 pad of a core stack | 1.84 x 0.29 um, inside the 0.44 um rail in y | the same |
| Metal3 pad of a core stack | 1.93 x 0.20 um, inside the 0.44 um rail in y | the same |
| placements | 200 of the four cells, with 800 kit cells | the same |
| overlaps | 24, all on Metal2 over the VDD rail: dor8_k2 16 (8 on each of the x and f jumpers), ckpd_4 8 (the PCK jumper) | 0 |
| gaps under 0.21 um | 8, dor8_k2 4 and ckpd_4 4, where a jumper passes an end of a pad | 0 |

The counts depend on the 0.96 um step, because a jumper meets a pad at two steps in each orientation. A run of rail_grid.tcl with the platform's tech and cell LEF, which the flow reads, in place of the kit's gave the same pads and counts. tests/test_grid.py runs the check on the committed views and requires no overlap and no gap. Its planted case, tests/faults/dor8_x_jumper_over_vdd.patch, puts a Metal2 jumper for x back over dor8_k2's VDD rail in a copy; the build refuses it, and with tests/faults/rail_band_guard_removed.patch also applied the run reports 8 overlaps and 2 gaps.

## Repository

| Folder | Contents |
|---|---|
| strakel/ | the tool, with the OpenROAD scripts of `strakel pins` (pin_access.tcl) and `strakel grid` (rail_grid.tcl); strakel/templates/ holds the Magic Tcl macros shared by every cell (rails, ties, well, guard ring, pins, and the rail-band guard that stops a build with Via1 or above within 0.43 um of a rail centre) |
| cells/NAME/ | the layout template NAME.tcl.j2, the xschem schematic and symbol, and the Verilog body NAME.v |
| blocks/NAME/ | structural Verilog of a block and its Icarus testbench |
| tech/ | template.toml, generated by `strakel template` |
| lef/ | committed LEF views, held equal to the rebuilt ones by signoff's rebuilt check |
| lib/typ, lib/slow | committed Liberty, one whole library a cell and corner, written by `strakel char` and held equal to the rebuilt ones |
| verilog/ | committed Verilog views (the written body with its specify block), written by `strakel char` |
| benches/ | SPICE benches: signoff's own benches (contention, lbbit_chain with its post script), the cells' check benches, and the kit-gate yardsticks |
| signoff/ | strakel.toml, the locked strakel.limits.toml and the pending list |
| tests/ | pytest; cases/ holds inputs written for the tests, faults/ the planted faults |
| doc/ | cell datasheets, the comparison with the kit's cells and the design-review table |

## CI

`.ci/run` installs what it needs, runs `make test` and prints the wall time of each step at its end. It must finish within 60 minutes on two cores with 10 minutes to spare.

Last measured run: a clean clone of commit bdf569c with a copy of shared/ beside it, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, two cores, exit 0. `strakel char` ran 1665 transients at typ and 1581 at slow, side by side, in 578 s wall, above the plan's 7 minutes for the whole library and the goal of 3 minutes for these four cells (pending row plan:budget:char). pytest ran 390 tests, among them the exhaustive cmp8 run in Icarus (65,536 pairs, 0 mismatches), OpenROAD's pin access search on the four cells, three kit cells and two case cells (most of the step's time), and the rail grid with and without the planted jumper. signoff ended `SIGNOFF OPEN` with every failing item listed in signoff/pending.

| Step | Wall time (s) |
|---|---|
| install (apt check, venv, pip) | 20 |
| strakel template | 1 |
| strakel build all | 4 |
| signoff extract of the four characterised cells | 3 |
| strakel char, typ and slow | 578 |
| pytest | 394 |
| signoff run, whole, with four planted faults | 279 |
| total | 1279 |
