# Sampling core

The sampling core holds two samples of `sense` on 1 pF capacitors and compares them with a strobed PMOS-input StrongARM latch whose offset is set by a 5-bit capacitive trim DAC. The assembly is `spice/core.spice`. It instances `sample_hold`, `comparator` and `trim_dac` and adds estimated wire loads (kit `cparasitic`, 15 fF on each hold node and 2 fF on each integration node).

| core port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, substrate |
| sense | input | sensor output, 0.05 to 0.45 V |
| clk, phase, both | input | hold clock and capacitor selection, 0/vdd |
| strobe | input | comparator strobe from the timing cell |
| trim0 to trim4 | input | trim code, offset binary |
| nbias, pbias | input | bias unit gates (only pbias is used) |
| decision | output | high when ha is above hb plus the trimmed offset, held until the next strobe |

## Sample and hold

Each side has an sg13_hv NMOS switch (w=1u, l=0.45u) from `sense` to its hold capacitor (cap_cmim 25.8 um square). Capacitor ha tracks while clk is low and either phase is low or both is high. Capacitor hb tracks while clk is low and either phase is high or both is high. Both hold from the rising clk edge.

The switch gate is driven by a cross-coupled charge pump of two 54 fF cap_cmim (6 um square) and two hv NMOS, whose top nodes swing between vdd and 2 vdd. An hv PMOS passes the pumped node to the switch gate while the side tracks, and an hv NMOS pulls the gate to vss otherwise. A diode-connected hv NMOS on each pump node gives it a DC path at start. The pump only boosts on a rising track signal, so the first tracking phase after power-up runs with the gate near vdd minus one threshold. The boosted gate reaches 2.2 V at 1.2 V (typical, seen in the trim bench transient).

| device | size | reason |
|---|---|---|
| MSa, MSb | hv NMOS 1u/0.45u | gate boosted to 2 vdd |
| CHa, CHb | cap_cmim 25.8u x 25.8u | 1 pF hold capacitor |
| CBx1, CBx2 | cap_cmim 6u x 6u | 54 fF boost, about 10 times the gate load |
| MXx1, MXx2, MOx, MDx | hv 0.5u/0.45u | nodes reach 2 vdd |
| MRx1, MRx2 | hv NMOS 0.3u/1u | start-up path for the pump |
| logic | lv 0.5u and 0.3u by 0.13u | minimum gates |

## Comparator

The strobe is inverted to `enable_n`. While the strobe is low, `enable_n` resets the integration nodes, the latch outputs and the tail node to vss and opens the tail switch. While it is high, a tail current mirrored from `pbias` charges `intp` and `intn` through the input pair, and the latch regenerates. Skewed inverters detect an output above about 0.35 V and set a NAND latch, which keeps `decision` until the next strobe. The latch inputs sit at the foot of each NAND stack, so that the stack node is held at vss between strobes.

| device | size | reason |
|---|---|---|
| M1a, M1b, M2a, M2b | lv PMOS 4u/2u each, body to vdd | 16 um2 per side for the offset sigma, separate instances for a common-centroid layout |
| MT1 | lv PMOS 10u/0.5u | about 0.8 uA from pbias at typical |
| MT2 | lv PMOS 2u/0.13u | enable switch |
| M3, M4 | lv PMOS 1u/0.13u, body to source | lowest threshold for output headroom |
| M5, M6 | lv NMOS 4u/4u | low threshold for output headroom |
| M7 to M11 | lv NMOS 0.3u/0.13u | resets |
| MPp, MPn / MNp, MNn | 0.15u/0.5u / 0.6u/0.13u | output detect near 0.35 V |
| latch, buffer | minimum lv | |

Note that the mirror ratio depends strongly on the length of MT1. With pbias from a 1u/4u unit at 20 nA, a 40u/1u PMOS carries 31 nA, a 20u/2u carries 0.46 uA and a 10u/0.5u carries 0.81 uA (typical, operating point).

## Trim DAC

The DAC trims by switching gate capacitance on `intp` and `intn`. Every element is an lv NMOS whose source and drain sit on an integration node and whose gate is a decoded trim signal, so only the channel capacitance switches and the junctions load both codes equally.

- Fine part: bit i puts 2^i unit devices (0.15u/0.13u) on `intp` when high and 2^i on `intn` when low. This gives symmetric levels at odd multiples of half a step around zero.
- Coarse part: codes 26 to 31 add 1 to 6 coarse units on `intp`, and codes 0 to 5 add them on `intn`. Long-channel devices (0.15u wide, 0.65u to 2.6u long) carry the coarse units, and static gates decode `trim4 & trim3 & (trim2 | trim1)` and its complement.
- Ballast: one 0.15u/1.56u device on each node sets the fine step.

More capacitance on `intp` slows that side, which acts as a positive input offset, so the level rises with the code.

Levels measured on an earlier comparator version with the same DAC (comparator and DAC alone, 100 ns strobe, 0.25 V common mode, typical, no mismatch):

| code | 0 | 1 | 5 | 6 | 9 | 15 | 16 | 22 | 25 | 26 | 30 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| level (mV) | -20.30 | -18.13 | -7.76 | -5.07 | -3.43 | -0.26 | 0.26 | 3.49 | 5.07 | 7.76 | 18.08 | 20.30 |

The fine step is 0.53 mV and the range reaches 20.3 mV. The levels of the final comparator were not measured.

## Results

| figure | corner | value | run |
|---|---|---|---|
| hold.droop_mv | typical at 70 C | -0.072 mV (-0.012 mV at 0.05 V) | benches/hold.sp, 74 s wall |
| hold.droop_mv | slow_cold at 70 C | -0.042 mV | benches/hold.sp, 87 s wall with fast_hot beside it |
| hold.droop_mv | fast_hot at 70 C | -0.274 mV | benches/hold.sp, 87 s wall with slow_cold beside it |
| comparator bench | typical | fails: no decision at +1 mV, the latch kept its old state | benches/comparator.sp, 3 s to the failure |

The comparator bench checks that the second strobe set or reset the output latch before it reads a decision, and a bisection over 11 runs gives `comparator.offset_mv` at the code in `trim_code`. Without that check the same circuit reported an offset of 19.8 mV at code 16, which was a stale latch state and not an offset.

## Design notes

- Coarse DAC steps through series pass switches gave 4 to 10 times the intended step, because a switched chain connects the full junction capacitance of its devices. The coarse elements now stay connected and only their gates are decoded.
- The operating point of `sample_hold` does not converge in ngspice (gmin and source stepping fail) while the boost capacitors are present. The benches shunt every node with 10 Tohm (`.option rshunt=1e13`), which adds at most 45 fA to a held node. The cause inside the pump was not found.
- The latch outputs of a PMOS-input StrongARM with inputs at 0.05 to 0.45 V cannot rise above the tail node minus one PMOS threshold, because the tail settles near the input plus one source-gate voltage. With every device in weak inversion, the outputs stalled near 0.25 V and never turned on the NMOS pair. Lower-threshold latch devices, a body tie to source on M3 and M4, and detect inverters switching near 0.35 V gave clean decisions at typical without mismatch. With mismatch at 27 C, six typical samples ended a strobe with the decision latch at mid-rail. In the comparator bench (100 ns strobe, 1 mV input, typical) the outputs start to regenerate about 60 ns into the strobe and the winner reaches only 0.37 V, because it follows its integration node, so the strobe ends before the detect level is crossed. Three changes were tried and undone: a latch stage with its own weak supply switch steered by NMOS devices on the integration nodes (decisions flipped with the history, offsets of -15 to +12 mV at codes 8 to 24 without mismatch), a 20u/0.5u tail with 2u/0.5u latch PMOS, and a 1u/8u input pair for a higher tail voltage (integration slowed so far that no strobe decided). A latch stage with its own supply and a delayed enable, or a larger tail current with a DAC rescaled to the lower gm/I, is the next step.
- A self-timed enable (evaluation kept on until a decision) oscillated in the handover between the strobe and the done signal and was removed.
- The decision latch hid a floating stack node that charged above vdd between strobes and flipped the latch at the next strobe. Its set and reset inputs now drive the foot of each NAND stack.
