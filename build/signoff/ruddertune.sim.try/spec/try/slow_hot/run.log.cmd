cd /work/main/build/signoff/ruddertune.sim.try/spec/try/slow_hot && stdbuf -oL ngspice -b /work/main/build/signoff/ruddertune.sim.try/spec/try/slow_hot/run.sp
