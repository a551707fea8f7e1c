* supplies and pin drivers

.param t_reset = 0.2u
.param t_search = 1u
.param t_clock = 2u
.param early_clock = 0
.param t_early_end = 1u
.param trim_code = 16
.param trim_test_level = 0
.param pin_edge = 5n

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* 100 kHz search clock through the host's driver resistance, after an optional first
* pulse that ends a warm-up period already under way
vclk clk_src clk_early pulse(0 {vdd} {t_clock} {pin_edge} {pin_edge} {5u - pin_edge} 10u)
vclk_early clk_early 0 pulse(0 {vdd * early_clock} 10n {pin_edge} {pin_edge} {t_early_end - 10n - pin_edge} 1)
rclk clk_src clk 200

* reset pulse, then the search request
vrst rst_src 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset + pin_edge} 0 {t_reset + 300n} 0 {t_reset + 300n + pin_edge} {vdd})
rrst rst_src rst_n 1k
vsearch search_src 0 pwl(0 0 {t_search} 0 {t_search + pin_edge} {vdd})
rsearch search_src search 1k

* static trim pins, offset binary
vtrim0 trim0_src 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
vtrim1 trim1_src 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim2 trim2_src 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim3 trim3_src 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim4 trim4_src 0 {vdd * floor(trim_code / 16)}
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k
rtrim4 trim4_src trim4 1k
vtrim_test trim_test_src 0 {vdd * trim_test_level}
rtrim_test trim_test_src trim_test 1k

* host-side loads on the outputs
cbusy busy 0 1p
cdecision decision 0 1p
ccfg0 cfg0 0 1p
ccfg1 cfg1 0 1p
ccfg2 cfg2 0 1p
