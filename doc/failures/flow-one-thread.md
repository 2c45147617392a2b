# Flow routed on one thread under signoff

The flow's configuration first took its thread count from `nproc`, so that the flow bench would use every core. Under `signoff run signoff/drisa.toml --release` on a clean clone of 422c953 the detailed router ran with `-threads 1` and had reached 80% of its first pass after three minutes, where four threads had finished the whole step in 4.8 minutes. signoff sets OMP_NUM_THREADS to 1 in every bench's environment, for ngspice and numpy, and GNU nproc follows that variable. The run was stopped. The configuration now takes `nproc --all`, the count of installed processors, which ignores it.
