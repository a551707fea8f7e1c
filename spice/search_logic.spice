* search logic binding

* rtl/search_logic.sv compiled by make logic, run by Icarus through d_cosim
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/search_logic"] delay=1e-12
