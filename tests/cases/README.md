# Test cases

These files are inputs for the tests in this folder.

| file | contents |
| --- | --- |
| `rc_follow.sp` | ngspice deck of an RC follower (5 kOhm, 10 pF) driven by 0.4 to 1.4 V steps with EN rising at 0.2 us |
| `rc_follow.txt` | its `wrdata` output, written with `wr_singlescale` and `wr_vecnames` |
| `wave_*.txt` | damaged waveform files that `read_wave` must reject |
| `table_*.csv` | damaged gm/ID tables that `read_table` must reject |
| `datasheet/values_order_a.csv`, `datasheet/values_order_b.csv` | the same signoff values in two orders, with unequal figures of min and max rows |
| `datasheet/values_missed.csv` | values with a figure under a min limit and a stretch figure over a max limit |
| `datasheet/values_text.csv`, `datasheet/values_header.csv` | damaged values that `read_values` must reject |
| `datasheet/model/*.json` | made-up model results at the five locked corners, with plain and nested parameters |
| `datasheet/model_garbled/tt.json` | a model result cut short |
| `datasheet/burst.json`, `datasheet/burst_text.json` | made-up burst replay results, the second with a worst error given as text |
| `datasheet/classa.json`, `datasheet/classa_null.json` | made-up class-A comparisons, the second with a missing figure and no note to explain it |

The RC follower settles to 1 mV in 345.47 ns after each input edge after EN, given a 10 ns input ramp and a 50 ns time constant.
