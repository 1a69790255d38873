cd /work/main/build/signoff/smoke/spec/detector_rf/tt && stdbuf -oL ngspice -b /work/main/build/signoff/smoke/spec/detector_rf/tt/run.sp
