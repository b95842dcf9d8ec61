nakvel_sram16x16 address test: one-hot word to each row, all rows read back
.include benches/macro_harness.sp
.include benches/rw_stimulus.sp
* The default solver spends most of each time point factoring this
* matrix, so the macro runs under KLU.
.option klu
* Most of the array is idle in any cycle, so device bypass cuts the load
* time by about 45 % with the same time points and figures.
.option bypass=1
* Trapezoidal integration rang on q between large steps, so the address
* test integrates with gear as the march does. It counts errors only, so its
* stimulus carries no step guard, and the access time it prints is coarser
* than the march's and holds no row.
.option method=gear
vphase phase 0 0

* The checker samples each read from the buffered clock edge, so the run
* goes 2 ns past the last cycle.
.control
tran 10n 712n
write rw.raw
rusage all
.endc
.end
