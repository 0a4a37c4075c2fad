* Electrode model and bench sources

* Each electrode is 51 kOhm in parallel with 47 nF
.subckt electrodes src_p src_n in_p in_n
re_p src_p in_p 51k
ce_p src_p in_p 47n
re_n src_n in_n 51k
ce_n src_n in_n 47n
.ends

* Bench current with a mirror's output impedance, from its own supply
.subckt bench_current ibias
vbench bench 0 1.8
ibias bench ibias 5u
rbias bench ibias 20meg
cbias ibias 0 1p
.ends
