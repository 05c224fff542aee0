# Test cases

These files are inputs for the tests in this folder.

| file | contents |
| --- | --- |
| `rc_follow.sp` | ngspice deck of an RC follower (5 kOhm, 10 pF) driven by 0.4 to 1.4 V steps with EN rising at 0.2 us |
| `rc_follow.txt` | its `wrdata` output, written with `wr_singlescale` and `wr_vecnames` |
| `wave_*.txt` | damaged waveform files that `read_wave` must reject |
| `table_*.csv` | damaged gm/ID tables that `read_table` must reject |

The RC follower settles to 1 mV in 345.47 ns after each input edge after EN, given a 10 ns input ramp and a 50 ns time constant.
