# vlnggen wrote no hantrim_logic.so

The first `make cosim` finished with status 0 but left no library in build/cosim. vlnggen takes the base name of its output from the first argument that ends in `.v`, and the RTL files end in `.sv`, so it wrote a file named `.so` and a directory `_obj_dir`. vlnggen also returns 0 when Verilator or the compiler fails. The rule in rtl/rtl.mk now builds in build/cosim/work, fails with a message when `.so` is missing there, and moves it to build/cosim/hantrim_logic.so. Shown by `make cosim` on its own, before any bench ran.
