nakvel_sram16x16 first reads: reads and writes after each kind of cycle, and every row read back
.include benches/macro_harness.sp
.include benches/first_read_stimulus.sp
* The default solver spends most of each time point factoring this
* matrix, so the macro runs under KLU.
.option klu
* Most of the array is idle in any cycle, so device bypass cuts the load
* time by about 45 % with the same time points and figures.
.option bypass=1
vphase phase 0 0

* vbn is read at each sae edge and the qualifiers are timed ahead of every
* edge, so the step is held to 0.2 ns rather than the march's 10 ns. The run
* goes 2 ns past the last cycle.
.control
tran 0.2n 792n
write first_read.raw
rusage all
.endc
.end
