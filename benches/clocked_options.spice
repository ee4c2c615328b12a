* integration of the benches that co-simulate the sequencer's clock
* gear, because trapezoidal steps of 200 ns rang by 2 % of the current at ff, 85 C
* bypass: a transistor whose terminals moved less than the tolerances is not evaluated again. Every clock
* edge re-solves the whole channel, and bypass took a 100 us pulse run at tt from 22.9 to 16.3 s alone
.option klu method=gear bypass=1
