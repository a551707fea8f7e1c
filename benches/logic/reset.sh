#!/bin/sh
# search logic reset test in Icarus
set -e
mkdir -p build/tests/logic
echo "logic_reset: compiling rtl/search_logic.sv"
iverilog -g2012 -o build/tests/logic/reset_test -s reset_test rtl/search_logic.sv tests/logic/reset_test.sv
echo "logic_reset: running"
vvp -n build/tests/logic/reset_test
