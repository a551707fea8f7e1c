# didymorect

didymorect is a 915 MHz RF energy-harvesting macro on IHP SG13G2. Twelve Dickson rectifier units are regrouped by switches into 2, 3, 4, 6 or 12 series stages, and a hill-climbing search picks the grouping that delivers the most current into the host's storage node, which the host holds near 1.0 V during a search. The output current returns through a wide NMOS in weak inversion whose drain-source voltage a loop holds at about 16 mV, so its gate voltage is logarithmic in the current. Two 1 pF hold capacitors keep the present and the previous sample, and a trimmed PMOS-input StrongARM latch compares them. The search logic is SystemVerilog, run in ngspice through d_cosim.

```
 50 ohm port -- L-match (off-chip, inductor Q = 30) -- rf
                                                        |
            +----------------- rectifier ---------------+---- vstore (host, ~1.0 V) -- clamp
            |  12 rect_unit, 7 rect_mux, rect_drive (sel[3:0])
          rgnd (about -16 mV during a search)
            |
          sensor --- sense --- sample_hold --- comparator + trim_dac --- decision
            |        bypass     phase, both      strobe, trim[4:0]
           vss                        timing (strobe, lclk)   bias
          search_logic: lclk, rst_n, search, trim_test, decision -> sel, phase, both, bias_on, bypass, busy, cfg
```

## Results

RESULTS

Every figure comes from the run named beside it. A schematic figure comes from ngspice on the xschem netlists with the kit's junction areas and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and the real-number model does not exist yet. Every row that is not met, and every part that is not built, is listed in `signoff/pending` with its reason.

## Using it

You need the tools of the `chip` machine: ngspice 45 with the kit's OSDI models and the `ivlng` shim for Icarus, xschem, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl 8.6, Python 3 with pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run a whole search at typical, from reset at -10 dBm, with its progress printed:

```
make search
```

It builds the netlists and the logic, runs the `search_whole` bench through `signoff sim`, reports the simulated time every half minute, and ends with the configuration that the transistors chose in each period beside the ideal search. It takes about an hour on one core.

Run the project's tests:

```
make test
```

They are the logic's sequence and reset benches in Icarus, the tests of the search and flow measurements, the block budgets that no specification row holds (stress, clamp, switches, timing and sensor at every corner), and the trim procedure's tests. `.ci/run` installs what is missing, builds every netlist and the logic from source, runs `make test`, runs `signoff run signoff/didymorect.toml` whole, prints `signoff/pending`, and ends with a line `N passed, N failed`.

CITIME

## Project layout

| folder | contents |
|---|---|
| cells | leaf cells, xschem schematics |
| spice | assemblies: rectifier, core, top level, logic binding |
| rtl | search logic |
| flow | the logic's configuration for the kit's stock OpenROAD flow |
| benches | ngspice decks, shared bench includes, the search and flow bench scripts (Tcl) and the ideal-plant logic bench |
| trim | trim procedure and its command bench (Python) |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | project tests, test cases and planted faults |
| doc | design review and the design notes of each block |
