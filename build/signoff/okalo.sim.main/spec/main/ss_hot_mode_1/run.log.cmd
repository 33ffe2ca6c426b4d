cd /work/main/build/signoff/okalo.sim.main/spec/main/ss_hot_mode_1 && stdbuf -oL ngspice -b /work/main/build/signoff/okalo.sim.main/spec/main/ss_hot_mode_1/run.sp
