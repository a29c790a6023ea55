# 060 vlnggen builds the d_cosim library as ".so" from .sv sources
Seen: `ngspice vlnggen -- --top-module kagero_cosim rtl/*.sv` (ngspice 45, Verilator 5.046, 2026-12-20)
ended with status 0 but left no kagero_cosim.so: the library was a hidden file `.so` beside a folder `_obj_dir`.
Cause: vlnggen names its output after the first argument ending in `.v`; with only `.sv` sources it finds
none and the base name stays empty.
Fix: the Makefile runs vlnggen in a scratch folder of its own (build/cosim/vlnggen.XXXXXX), checks that `.so` exists (else
it fails with the log's tail) and moves it to build/cosim/kagero_cosim.so, the stable path the decks name.
