# Core layout

The first cut of the core layout draws the three leaf cells of the sampling core (`comparator`, `trim_dac` and `sample_hold`) with the kit's Magic technology. One Tcl script, `layout/core.tcl`, holds a device table per cell and draws, checks, writes and extracts every cell in a single Magic run. The cells are not yet placed and wired into the core.

## Design

Each cell is two device rows around a routing channel. The NMOS row lies below the channel and the PMOS row above it, mirrored so that the gate contacts of both rows face the channel. A row contains groups, and each group has its own tap line on the far side of the row (substrate taps to vss for NMOS, well taps for PMOS) and, for PMOS, its own n-well. This is how the hv PMOS devices of the sample and hold sit in wells tied to their boost nodes.

A device table entry is one diffusion strip: a name, the finger width and length, then nets that alternate between diffusion and gate. `{M3,M4 1 0.3 outp outn vdd outp outn}` is the latch PMOS pair with a shared vdd source. The devices are painted directly rather than placed with the kit's device generators, so that every source, drain and gate contact lands on its own x position, at least 0.5 um from the next one. Contacts are placed every 0.5 um or every `0.23 um + L/2`, whichever is larger.

Every terminal is wired to the channel by a straight vertical stub. NMOS stubs are on Metal2, and PMOS stubs are on Metal4 from a stacked Via1 to Via3, so stubs from the two rows never meet even at the same x. Each net has one horizontal Metal3 track in the channel, and nets whose spans do not overlap share a track (left-edge assignment). A dry run of the rows fixes the track count before anything is painted. The ports are labels on their tracks.

| cell | size (um) | schematic devices | drawn fingers and units | channel tracks |
|---|---|---|---|---|
| comparator | 53.9 x 15.7 | 35 MOS | 41 fingers and 2 dummies | 14 |
| trim_dac | 120.3 x 13.5 | 34 MOS | 86 fingers | 15 |
| sample_hold | 151.6 x 23.1 | 14 MOS, 4 MIM | 14 fingers, 10 MIM units | 8 |

The trim DAC is long because the two 20 um long pull-downs (MLh, MLl) lie in the NMOS row, and the sample and hold is long because its eight hold units and two boost capacitors sit in one row to the right of the PMOS row.

## Matching

The comparator's input pair (M1, M2) is one strip of eight active fingers in the order A A B B B B A A, with a dummy finger at each end. Every drain finger pair (intp or intn) lies between two tail sources, so the two integration nodes carry the same diffusion area, and the centroids of both devices coincide. Each side is drawn as four fingers of 2.5 um by 2 um. The schematic has two fingers of 5 um, which has the same total width and gate area, and netgen adds parallel fingers before it compares. The dummies have their gates and both diffusions on the tail, so they never conduct and add only a fixed load to the tail. The sign-off LVS drops a dummy only when all three terminals are on one net, and a first cut with the dummy gates on vdd failed it.

The other matched pairs are drawn as mirrored strips. M3 and M4 share their vdd source, MA and MB share their vss source, and M5 and M6 lie side by side with their drains inward.

Each 1 pF hold capacitor (25.8 um square) is split into four units of 12.9 um square, which keeps the area exactly. The eight units sit on one shared vss bottom plate in the order A B B A B A A B, which has its centroid in the middle for both sides, and the boost capacitors (CBa, CBb) sit at the two ends. Each unit brings its top plate down on TopMetal1 to its own stub, so that both sides see the same wiring.

All fine trim units of one integration node share one diffusion strip (31 fingers of 0.15 um by 0.13 um), so every unit is a copy of the same finger.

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
- Parasitic extraction and post-layout simulation.
- A more compact floorplan: a 2 by 4 array of hold units would roughly halve the width of the sample and hold but needs TopMetal1 routing between the columns, and the trim DAC's long pull-downs could be folded.
