# d_cosim loses the upper half of a 64-bit output

The first d_cosim wrapper of dco_ctrl had one 64-bit output vector for T. Built with
`ngspice vlnggen` (ngspice-45, Verilator 5.046) and run with word[17:12] = 20 held in reset, it
drove lines 0 to 19 and also lines 32 to 51 high (scratch deck `t64.sp`, no device models,
2026-12-19).

The shim that vlnggen compiles into the library tests each output bit with
`topp->name & (1 << i)`. The shift is an `int`, so on x86 it wraps at 32 and bits 32 to 63 of
a 64-bit port read back bits 0 to 31. A port wider than 64 bits would not compile at all.

The wrapper now has one 20-bit input vector and two 32-bit output vectors, `dout_high`
(T63 to T32) and `dout_low` (T31 to T0). Verilator keeps ports of the same width in declaration
order, and `rtl/logic.mk` stops the build if the generated `outputs.h` lists them in any other
order. With this wrapper the harness matched the bit-true model on every clock (harness-only
deck, word 24*4096+2048, 2026-12-19).
