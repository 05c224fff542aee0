# Class-A comparison cases

These files are inputs for tests/test_classa.py.

| file | contents |
| --- | --- |
| `bench.sp` | a small deck on the macslew top cell that probes a net inside XDUT and uses the probe twice over |
| `bench_classa_lean.sp` | the copy of `bench.sp` for classa_lean on Macslew's bias block and input stage, as `derive_deck` must write it |
| `classa_lean_fs_hot.log` | printed figures of `signoff sim` at fs_hot on a three-point grid, one ac run voided for want of a unity-gain crossing |
| `no_crossing/run.log` | the ngspice log of that voided run, DC gain -54.05 dB |
| `classa_lean_garbled.log` | printed figures with a bandwidth given as text |
| `classa_lean_twice.log` | two records of one slew run |
| `render/*_tt.log` | printed figures of the three designs at tt, cut down to the same three-point grid |

The fs_hot case comes from an earlier class-A cell with its own NMOS input pair, whose loop at 0.2 V
never reached 0 dB. It is kept because it is the only voided run on record.
