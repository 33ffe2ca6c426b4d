cd /work/main/build/signoff/okalo.sim.main/spec/main/ss_hot_mode_0 && stdbuf -oL ngspice -b /work/main/build/signoff/okalo.sim.main/spec/main/ss_hot_mode_0/run.sp
