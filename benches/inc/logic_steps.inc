* logic steps counted on the configuration and busy pins

* The decision follows the complement of phase, so that every probe is better and the
* sweep from reset steps exactly once per logic clock edge.
xdecide decision phase vdd vss sg13g2_inv_1

* reset, then a search request held high
vrst rst_src 0 pwl(0 {vdd} 0.2u {vdd} {0.2u + 5n} 0 0.5u 0 {0.5u + 5n} {vdd})
rrst rst_src rst_n 1k
vsearch search_src 0 pwl(0 0 1u 0 {1u + 5n} {vdd})
rsearch search_src search 1k
vtrim_test trim_test 0 0

* host loads
cbusy busy 0 1p
ccfg0 cfg0 0 1p
ccfg1 cfg1 0 1p
ccfg2 cfg2 0 1p

.control
set num_threads=1
save v(vdd) v(clk) v(logic_clk) v(busy) v(cfg0) v(cfg1) v(cfg2)

* eight clock periods from reset
echo "running eight logic clock periods"
tran 2n 34u 0 5n

* read the pins 1.5 us after each rising clk edge, on a uniform 2 ns grid
linearize v(vdd) v(cfg0) v(cfg1) v(cfg2) v(busy) v(logic_clk)
let supply = v(vdd)[0]

* configuration and busy expected after each rising clk edge
compose expected_cfg values 0 0 1 2 3 4 4 4
compose expected_busy values 1 1 1 1 1 1 0 0
let wrong = 0
let edges = 0
foreach edge 0 1 2 3 4 5 6 7
  let index = floor((3.5u + $edge * 4u) / 2n + 0.5)
  if index ge length(v(busy))
    echo "error: the run ended before edge $edge"
    quit 1
  end
  let c0 = v(cfg0)[index]
  let c1 = v(cfg1)[index]
  let c2 = v(cfg2)[index]
  let b = v(busy)[index]
  let code = 4 * (c2 gt supply / 2) + 2 * (c1 gt supply / 2) + (c0 gt supply / 2)
  let busy_bit = b gt supply / 2
  if code <> expected_cfg[$edge] | busy_bit <> expected_busy[$edge]
    let wrong = wrong + 1
  end
  echo "edge $edge: cfg $&code busy $&busy_bit"
  let edges = edges + 1
end

* count the clock edges the logic saw
let above = v(logic_clk) ge supply / 2
let count = length(above)
let rising = above[1, count - 1] - above[0, count - 2]
let clock_rises = mean(rising gt 0) * (count - 1)

echo "edges = $&edges"
echo "clock_rises = $&clock_rises"
echo "wrong_steps = $&wrong"
quit 0
.endc
