# Core layout

The first cut of the core layout draws the three leaf cells of the sampling core (`comparator`, `trim_dac` and `sample_hold`) with the kit's Magic technology. One Tcl script, `layout/core.tcl`, holds a device table per cell and draws, checks, writes and extracts every cell in a single Magic run. The cells are not yet placed and wired into the core.

## Design

Each cell is two device rows around a routing channel. The NMOS row lies below the channel and the PMOS row above it, mirrored so that the gate contacts of both rows face the channel. A row contains groups, and each group has its own tap line on the far side of the row (substrate taps to vss for NMOS, well taps for PMOS) and, for PMOS, its own n-well. This is how the hv PMOS devices of the sample and hold sit in wells tied to their boost nodes.

A device table entry is one diffusion strip: a name, the finger width and length, then nets that alternate between diffusion and gate. `{M3,M4 1 0.3 outp outn vdd outp outn}` is the latch PMOS pair with a shared vdd source. The devices are painted directly rather than placed with the kit's device generators, so that every source, drain and gate contact lands on its own x position, at least 0.5 um from the next one. Contacts are placed every 0.5 um or every `0.23 um + L/2`, whichever is larger.

Every terminal is wired to the channel by a straight vertical stub. NMOS stubs are on Metal2, and PMOS stubs are on Metal4 from a stacked Via1 to Via3, so stubs from the two rows never meet even at the same x. Each net has one horizontal Metal3 track in the channel. A dry run of the rows fixes the track count before anything is painted. The ports are labels on their tracks.

The channel is filled in groups from the NMOS side up, in the order each cell gives. The group `*` holds every net that no other group names, and nets whose spans do not overlap share a track (left-edge assignment). Any other group gives each of its entries a track of its own, and all of them as long as the longest span in the group, so the two nets of a pair see the same length and the same neighbours. An entry `=vss` or `=vdd` is a shield track on that supply, 0.5 um longer than the group at each end. A group of shields alone spans the groups above and below it. Each shield is tied by extending the nearest stub of its own net that lies under it, with a via where the stub crosses the shield. The script stops with an error if no such stub exists. An entry `intp|intn` puts two nets whose spans lie apart on one track, each over its own span, which gives both the same stub length.

| cell | channel groups, NMOS side first |
|---|---|
| comparator | `*`, then shield, intp, shield, intn, shield, outp, shield, outn, shield, inp, shield, inn, shield |
| sample_hold | gate_a, gate_b and sense, then shield, ha, shield, hb, shield, then `*` |
| trim_dac | intp and intn on one track (left and right of the pull-downs), then a vdd shield, then `*` |

| cell | size (um) | schematic devices | drawn fingers and units | channel tracks |
|---|---|---|---|---|
| comparator | 54.7 x 19.2 | 35 MOS | 41 fingers and 2 dummies | 22 |
| trim_dac | 120.6 x 14.7 | 34 MOS | 86 fingers | 16 |
| sample_hold | 151.6 x 27.1 | 14 MOS, 4 MIM | 14 fingers, 10 MIM units | 16 |

The trim DAC is long because the two 20 um long pull-downs (MLh, MLl) lie in the NMOS row, and the sample and hold is long because its eight hold units and two boost capacitors sit in one row to the right of the PMOS row.

## Matching

The comparator's input pair (M1, M2) is one strip of eight active fingers in the order A A B B B B A A, with a dummy finger at each end. Every drain finger pair (intp or intn) lies between two tail sources, so the two integration nodes carry the same diffusion area, and the centroids of both devices coincide. Each side is drawn as four fingers of 2.5 um by 2 um. The schematic has two fingers of 5 um, which has the same total width and gate area, and netgen adds parallel fingers before it compares. The dummies have their gates and both diffusions on the tail, so they never conduct and add only a fixed load to the tail. The sign-off LVS drops a dummy only when all three terminals are on one net, and a first cut with the dummy gates on vdd failed it.

The other matched pairs are drawn as mirrored strips. M3 and M4 share their vdd source, MA and MB share their vss source, and M5 and M6 lie side by side with their drains inward. The latch (M5, M6, M3, M4), the NAND that opens the tail and the output buffers sit at the left end of both rows next to the precharge devices, which keeps outp and outn about 11 um long. M12 and M13 are two strips with vdd at their outer ends, so that no latch source stub runs beside an output stub in the PMOS row. The integration and input nodes still span the input pair.

Every pair of the comparator (intp and intn, outp and outn, inp and inn) runs on tracks of equal length with a shield between the two nets and on either side, so each net has a supply on both sides. The shield between inp and inn matters in the core, where they are ha and hb.

Each 1 pF hold capacitor (25.8 um square) is split into four units of 12.9 um square, which keeps the area exactly. The eight units sit on one shared vss bottom plate in the order A B B A B A A B, which has its centroid in the middle for both sides, and the boost capacitors (CBa, CBb) sit at the two ends. Each unit brings its top plate down on TopMetal1 to its own stub, so that both sides see the same wiring. The top plate is contacted only under that 1.64 um wide TopMetal1 strap, so neighbouring units are about 12.8 um apart on TopMetal1.

The ha and hb tracks run between three vss shields. The shields are tied through the Metal4 stub of the hold array's bottom plate. Only gate_a, gate_b and sense lie below them, because their stubs from MSa and MSb would otherwise run up through the held tracks. Every other track, clk_n, top_a and top_b among them, lies above the top shield.

All fine trim units of one integration node share one diffusion strip (31 fingers of 0.15 um by 0.13 um), so every unit is a copy of the same finger.

## Extracted coupling

The figures below come from the netlist that `signoff run` extracts for each cell (Magic, capacitance with coupling, no wire resistance). Each figure is the sum of the C lines between two nets, or over every line of one net for a total. The earlier figures are from the layout of commit 2adaa3e, extracted the same way with `signoff extract`.

Sample and hold, coupling of each held node (fF):

| net | ha, 2adaa3e | hb, 2adaa3e | ha | hb |
|---|---|---|---|---|
| clk_n | 16.44 | 18.41 | 0.20 | 0.20 |
| top_a | 0.24 | 0.47 | 0.00 | 0.00 |
| top_b | 0.05 | 6.00 | 0.15 | 0.15 |
| gate_a | 0.55 | 0.01 | 0.22 | 0.00 |
| gate_b | 0.20 | 0.21 | 0.23 | 0.29 |
| sense | 0.28 | 0.20 | 0.16 | 0.12 |
| clk | 0.14 | 0.00 | 0.07 | 0.02 |
| the other held node | 4.75 | 4.75 | 0.17 | 0.17 |
| vss | 15.99 | 12.91 | 46.08 | 46.07 |
| total | 38.62 | 42.96 | 47.28 | 47.03 |

The shields move about 30 fF from the switching nets to vss, which is 3% of the hold capacitor. The coupling of ha to gate_a and of hb to gate_b comes from each switch's own gate stub beside its drain stub, and acts as a little more gate to drain overlap. The drain of MSa lies left of both gate contacts, and both gate tracks come from the left, so only ha crosses the gate_b track (0.23 fF). Gate_b is back at vss when ha is read, so this crossing leaves no net change on ha.

`signoff run signoff/sample_hold.toml` passes (DRC, LVS, extraction and the hold bench on the extracted cell, 166.7 fF of wiring in all). Its hold bench (`benches/hold.sp`) runs the core with the extracted sample and hold at 70 C. It holds ha at a sense level of 0.05 V and of 0.45 V and reads it at 15.04 and 35.04 us, while hb is sampled in between. The bound is 0.5 mV, and at commit 2adaa3e the same run gave +1.47 to +1.60 mV.

| corner, 70 C | droop at 0.05 V (mV) | droop at 0.45 V (mV) |
|---|---|---|
| typical | +0.093 | +0.086 |
| slow_cold | +0.061 | +0.109 |
| fast_hot | +0.078 | -0.117 |

Comparator, total capacitance of each net of a pair (fF):

| pair | 2adaa3e | first sizing | resized |
|---|---|---|---|
| intp, intn | 14.80, 13.08 | 16.14, 16.00 | 15.12, 15.01 |
| outp, outn | 27.57, 24.36 | 22.30, 22.65 | 22.18, 22.52 |
| inp, inn | 13.99, 9.39 | 12.15, 11.51 | 12.16, 11.50 |
| xp, xn | 9.38, 9.80 | 9.99, 11.27 | 9.87, 10.73 |
| net3, net4 | 10.23, 12.85 | 10.15, 10.16 | 8.93, 9.09 |

The latch moved next to its precharge devices, which shortened outp and outn from about 40 um to 11 um of track. The shields add back part of what the shorter tracks save, because every stub still crosses most of the channel. The two nets of each pair see the same length and the same supplies beside them, but their stubs differ. The net on the lower out track carries about 1.1 fF more than the one above, whichever net it is. Mirroring M9 and M10 (outn first) puts that back to within 0.35 fF. xp and xn are still packed with the other nets, and xn carries 1.3 fF more.

`signoff run signoff/comparator.toml --only lvs,drc,pex` passes all three checks, with 206.4 fF of wiring in all (167.7 fF at 2adaa3e).

The comparator bench (`benches/comparator.sp`) was run on the extracted comparator as first sized with `signoff sim signoff/comparator.toml comparator`, one corner at a time. The decision figures below come from the configuration's own run (`signoff run signoff/comparator.toml`, which reads the decisions alone), after the level loop was given until the end of the strobe.

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| wrong decisions | 2 of 12 | 1 of the first 8 | 1 of 12 |
| slowest regeneration (ns) | 60.3 | 73.5 in the first 8 | 48.5 |
| offset at code 16 (mV) | 0.40 | not reached | 0.21 |
| charge per decision (fC) | 339 | not reached | 517 |
| stops at | runs to the end | no regeneration at 0.45 V, +1 mV | runs to the end |

The offset at fast_hot equals the schematic's half step (0.21 mV), so the layout adds no measurable offset there. The regeneration still takes about twice as long as on the schematic (31.9 ns at typical, 25.8 ns at fast_hot), and at slow_cold it outlasts the strobe at 0.45 V, because outp and outn each carry about 22 fF against a few fF of devices. A bisection that brings the input close to the trip point then left the latch undecided when the level loop read it at 98 ns. The loop now reads just before the strobe ends, at 128 ns, as the decision loop does. Every wrong decision is at -0.3 mV. The wiring also raises the charge per decision at fast_hot to 517 fC, above the 500 fC bound.

Trim DAC, total capacitance of each integration node (fF):

| layout | intp | intn | largest coupling of each |
|---|---|---|---|
| every net packed by left edge (commit 2adaa3e) | 80.4 | 40.8 | trim4 40.5, trim_n4 14.2 |
| intp, vdd shield, intn on three tracks | 30.1 | 50.2 | vdd 11.0, vdd 22.4 |
| intp and intn on one track under a vdd shield | 22.4 | 22.2 | trim4 6.3, trim_n4 6.3 |

Each unit finger has a diffusion stub on intp (or intn) beside the gate stubs of its bit, and the stubs run up to the nets' tracks side by side. With intp packed on the twelfth track its stubs were 6 um long and coupled about 2.5 fF a finger to the bit lines, and intn sat on the fourth. The comparator bench with the extracted trim DAC and the comparator's schematic then gave an offset of 21 mV at code 16 and a negative range of only 1.6 mV. Both nodes now use the lowest track, which they share because the pull-downs MLh and MLl now lie between MCp and MCn, so their stubs are short and equal. `signoff run signoff/trim_dac.toml` with the units as first sized then gives:

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| offset at code 16 | 0.26 mV | 0.21 mV | 0.31 mV |
| wrong decisions | 0 of 12 | 0 of 12 | 2 of 12 |
| slowest regeneration | 41.6 ns | 66.6 ns | 32.3 ns |
| coarse range, code 31 and code 0 | +23.66, -23.32 mV | +19.45, -19.17 mV | +26.14, -25.76 mV |
| fine range, code 30 and code 1 | +2.24, -1.85 mV | +1.76, -1.44 mV | +2.60, -2.14 mV |
| largest fine step | 0.145 mV | 0.116 mV | 0.170 mV |

The offset is the designed half step and the levels are monotonic, but the DAC's own wiring (about 20 fF on each integration node, against the 2 fF that the schematics estimate) divides every step, so both segments fall short of the plan: the coarse range misses 20 mV at slow_cold and the fine range is about half of 4.5 mV at every corner. The units must be sized for the drawn load.

## Both cells sized for the drawn loads

Extracted together, the two cells put about 37 fF of wiring on each integration node (15 fF in the comparator, 22.5 fF in the trim DAC), and the fine units' diffusion strips add junction capacitance that the schematic units do not have. The integration, not the latch, then sets the decision time: at slow_cold and 0.45 V the nodes reached 0.3 V about 89 ns after the strobe. MA and MB (1.5u/2u), M5 and M6 (1u/0.5u) and the buffer pull-downs (0.5 um long) were resized for the charge, and the fine units (0.15u/0.16u) and coarse units (2.2u/1.8u) for the range (`doc/notes/core.md`). The device tables in `layout/core.tcl` follow, and the channel keeps its tracks.

A tail switch of 0.3u/1.5u made the comparator decide in time on both cells extracted. The comparator bench on both cells extracted at once, in a configuration that lists `comparator` and `trim_dac` with their layouts and no schematic includes (`signoff sim CONFIG comparator --corner X --at wire_comparator=0 --at wire_dac=0`), with fine units of 0.14 um and coarse units of 1.8 um, gave:

| figure, MT 0.3u/1.5u | typical | slow_cold | fast_hot |
|---|---|---|---|
| slowest regeneration (ns) | 34.6 | 56.3 | 25.6 |
| charge per decision (fC) | 348 | 303 | 466 |
| wrong decisions | 3 of 12 | 3 of 12 | 3 of 12 |
| offset at code 16 (mV) | 0.84 | 0.77 | 0.84 |
| coarse range, code 31 and code 0 (mV) | +30.95, -29.43 | +25.00, -23.67 | +35.38, -33.92 |
| fine range, code 30 and code 1 (mV) | +3.59, -2.03 | +2.83, -1.41 | +4.16, -2.65 |
| largest fine step (mV) | 0.199 | 0.150 | 0.241 |

Each wrong decision above is at -0.3 mV, from an offset of about 0.8 mV at code 16 that the layout adds. The extraction showed its cause: xp and xn shared the packed channel tracks, where xp ran beside `tail` (2.2 fF) and xn beside `decided` (2.5 fF), both of which move during a decision. On their own tracks between vss shields, xp and xn carry 12.4 and 12.5 fF with no coupling to either net, and the offset at code 16 fell to 0.04 mV. The trim bench then showed that its 2 MHz clock gives the timing cell a strobe of only about 54 ns at slow_cold, in which this tail left a sample undecided at 0.45 V, so MT is now 0.5u/1.5u (`doc/notes/core.md` has the comparator bench's figures with it, and the tail widths tried).

## Sign-off configurations

Each drawn cell has a configuration of kind analog, which `.ci/run` runs after `make all` has drawn the cells: DRC in the kit's KLayout deck, LVS, extraction (capacitance with coupling) and one row on the cell alone, simulated on its extracted netlist at typical, slow_cold and fast_hot. The other core cells that a bench needs come in as schematics through `[spice] include`.

| configuration | bench | row | result (CI run of commit da676d9) |
|---|---|---|---|
| signoff/sample_hold.toml | hold, at 70 C | droop within 0.5 mV | SIGNOFF PASS, -0.121 mV at fast_hot |
| signoff/comparator.toml | comparator, decisions alone (`levels = 0`, `wire_dac = 22.5e-15`) | charge at most 500 fC | open: 500.4 fC at fast_hot |
| signoff/trim_dac.toml | comparator, with the level table (`wire_comparator = 15e-15`) | code 31 at least 20 mV and code 0 at least 20 mV below zero | SIGNOFF PASS, +30.36 and -29.99 mV at slow_cold |

Each configuration simulates its own cell extracted and the other as a schematic, with the other cell's drawn wiring as a wire estimate on the integration nodes. The CI run of commit da676d9 gave:

| configuration | typical | slow_cold | fast_hot |
|---|---|---|---|
| comparator, charge per decision | 385.9 fC | 343.0 fC | 500.4 fC |
| comparator, slowest regeneration | 26.3 ns | 43.2 ns | 19.7 ns |
| trim_dac, code 31 and code 0 | +36.92, -36.46 mV | +30.36, -29.99 mV | +39.79, -39.47 mV |
| trim_dac, fine range, code 30 and code 1 | +4.60, -3.96 mV | +3.49, -3.03 mV | +5.49, -4.64 mV |
| trim_dac, largest fine step | 0.302 mV | 0.231 mV | 0.358 mV |

The trim DAC's configuration also plants a layout fault, a bit line slip in the device table (`tests/faults/trim_unit_wrong_bit.patch`), which its LVS catches.

## Extracted netlists in the whole circuit

In signoff/didymorect.toml (and signoff/crossed.toml) the three drawn cells simulate from their layouts, every bench that names them included: the hold, trim, comparator and search rows. Each cell has a layout key, `parasitics = "c"`, and `extracted` pointing at a netlist that the build writes:

1. `layout/core.tcl` labels every channel track with its net's schematic name, so that benches probe inner nets such as `xcomparator.outp` by name, and writes `build/layout/CELL_fingers.spice` with Magic's coupling capacitance (0.01 fF and up).
2. `layout/merge.tcl` (`make merged`, part of `make all`) merges the parallel fingers of each device into one device with `m`, giving `build/layout/CELL_merged.spice`: 36 devices in the comparator (43 fingers), 34 in the trim DAC (86 fingers) and 14 in the sample and hold.

Magic writes the coupling capacitors in another order on every run, and two CI runs of the same commit gave trim residuals up to 0.11 mV apart from that rounding alone, so `layout/merge.tcl` also sorts them by their nets. signoff compares each of these netlists with the schematic before it simulates it. Magic extracts every finger as a device, which made the whole circuit about a third slower a time point. With the fingers merged, the first 0.6 us of the whole search from reset (typical, two runs side by side) took 20.3 s against 19.7 s with the schematics, 3% more.

Every merged device gets `pre_layout=0`, as signoff gives the devices of its own extraction, because the kit's model adds fringe and overlap capacitance to a schematic device that the extraction already holds.

Magic's own `ext2spice merge` was tried first and gave the trim DAC an offset of 14 mV at typical. Magic gives the area and perimeter of a shared diffusion to one finger and zero to the others, and its merged device kept the area that one finger carried (3.6 um2 on intp for the eight fingers of bit 3) and `m` multiplied it by eight, so that unit carried eight times its junction on intp. `layout/merge.tcl` sums the areas and perimeters of a device's fingers, each on its own side, and divides them by `m`. A finger with zero area makes the kit's model compute a junction of its own, so Magic's finger netlist (which the cell configurations simulate) carries more junction capacitance than the merged one. On the integration nodes of the comparator this makes the fine trim step 0.111 mV at typical with the finger netlist and 0.162 mV with the merged one (comparator bench, `signoff sim`, before the resizing below and before `pre_layout=0` was set).

## Design notes

- The first channel packed every net by left edge. It put clk_n between ha and hb and top_b beside hb along the whole hold array (16 to 18 fF and 6 fF), and the hold bench gave +1.47 to +1.60 mV. The held tracks now run between vss shields.
- With the channel shielded, ha to hb stayed at 4.7 fF. TopMetal1 covered each hold unit and lay 1.9 um from the next unit's at five A to B boundaries. Contacting the top plate only under the strap brought it to 0.17 fF.
- Pairs on adjacent tracks with no shield between them gave intp to intn 6.9 fF, outp to outn 12.6 fF and inp to inn 6.8 fF. The first two count twice against a differential signal, and inp to inn is ha to hb in the core.
- The out pair at the NMOS side of the channel gave 26.9 and 27.8 fF, against 22.5 fF above the packed nets.
- MSa and MSb drawn as two 0.5 um fingers each around their drains removed the cross coupling to the other gate (0.02 fF) but raised the own gate couplings to 0.41 and 0.57 fF. The single strip was kept.
- A vdd shield between inp and inn had no vdd stub under it, since the input pair has none, and the script stopped. The shields around the input pair are on vss.
- Balancing the out totals (22.34 and 22.59 fF) by mirroring M5 and M6 and by putting outn first in M9 and M10 set xn beside outn at the end of the M12 and M13 strip. The comparator bench at fast_hot gave an offset of 1.75 mV and six wrong decisions. With M12 and M13 split, the offset was +1.06 mV for out totals of 23.64 and 22.60 fF, and -0.62 mV with the two out tracks swapped (22.49 and 23.64 fF), which is about 0.8 mV per fF on an output. Putting outn first in M9 and M10 then balanced the totals (22.30 and 22.65 fF) and gave 0.21 mV.

## Running

You run the flow from the project root with `PDK_ROOT=/opt/pdk` and `PDK=ihp-sg13g2` set. The targets are in `layout/layout.mk`, which you can include in the Makefile or name on the command line:

```
make -f Makefile -f layout/layout.mk layout
```

The single steps are:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/layout/comparator.gds \
    --topcell=comparator --run_dir=build/layout/drc_comparator --mp=1 --density_thr=1 --no_density
CELL=comparator netgen -batch source layout/lvs.tcl
klayout -b -r layout/snapshot.py -rd gds=build/layout/comparator.gds -rd png=build/layout/comparator.png
```

`doc/figures/comparator_layout.png` is the comparator's snapshot, copied from a run of `make layout`.

Every output goes to `build/layout/`: the `.mag` and `.gds` files, the extracted netlist (`<cell>_extracted.spice`), the netlist given to netgen (`<cell>_lvs.spice`), the netgen report (`<cell>_lvs.out`), the DRC run directory (`drc_<cell>`) and a PNG snapshot. The script prints the Magic DRC count of every cell as it goes.

Note that `run_drc.py` takes the thread count of the whole run, not only of the density checks, from `--density_thr`, whose default is every core. Give `--density_thr=1` to keep the run on one thread.

## DRC

The KLayout runs use the kit's deck (`run_drc.py`, maximal rule set, deep mode, one thread) without the density checks, since fill is added on the chip.

| cell | Magic DRC | KLayout, maximal rule set | antenna (`--antenna_only`) | density (`--density_only`) |
|---|---|---|---|---|
| comparator | 0 | 0 | 0 | fails |
| trim_dac | 0 | 0 | 0 | fails |
| sample_hold | 0 | 0 | 0 | fails |

The antenna and density runs were made separately with the same options. Every cell fails the minimum density rules (AFil.g, GFil.g, M1.j to M4.j and TM2.c, and also M5.j and TM1.c outside the sample and hold), because a small cell carries no fill. These rules must be met by the chip's fill.

Keep the PMOS strobe gates of the comparator (MPs, M9 to M13) at the left end of the row, next to MNs. Strobe reaches only gates in this cell, and the PMOS gates join its Metal3 track only through Metal4. With M9 to M13 on the far side of the input pair, the track gave MNs alone a cumulative Metal3 ratio of 240 against the 200 of Ant.b.

## LVS

Netgen compares `build/layout/<cell>_lvs.spice` with `build/netlist/<cell>.spice` using the kit's setup (`ihp-sg13g2_setup.tcl`). `layout/lvs.tcl` first removes every extracted MOS whose drain, source and gate are one net, which is exactly the two input pair dummies, because netgen would count them as devices that the schematic does not have.

| cell | devices | nets | result |
|---|---|---|---|
| comparator | 35 | 21 | match (2 dummies removed) |
| trim_dac | 34 | 24 | match |
| sample_hold | 18 | 15 | match |

The kit's netgen setup treats `cap_cmim` as a black box, so LVS checks only how the MIM units are connected and not their size. The four 12.9 um units have the area of the 25.8 um capacitor but twice its perimeter, which adds about 4 fF (the model's 40 aF per um of edge) to each hold capacitor, equally on both sides. The schematic should describe each hold capacitor as four units of 12.9 um so that simulation and layout agree.

Magic warns once for every device whose source and drain are one net while it extracts. These are the trim units and coarse units (64 in `trim_dac`) and the dummies (2 in `comparator`), and the warnings can be ignored.

## Not done yet

- The core assembly: the three cells are separate, and ha, hb, intp and intn are not wired between them.
- A comparator that decides within the strobe at slow_cold and 0.45 V on its extracted layout without a stronger tail, for example with a longer strobe or less capacitance on the integration nodes.
- A fine segment that reaches 4.5 mV each side on the extracted cells with steps of at most 0.4 mV.
- The specification's rows on the extracted cells, with the parallel fingers merged so that the whole circuit costs no more than with the schematics.
- Balancing xp and xn, which are still packed with the other nets.
- A more compact floorplan: a 2 by 4 array of hold units would roughly halve the width of the sample and hold but needs TopMetal1 routing between the columns, and the trim DAC's long pull-downs could be folded.
