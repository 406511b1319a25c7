# Model sweeps at tt

Run on 2026-12-25 04:58 (UTC) at commit c60a731 with local changes by `make sweeps`, which ran

    signoff sim signoff/aaf.toml model_sweeps -j 3 --out build/sweeps/run

and exited with status 1. Run folder: `build/sweeps/run/spec/model_sweeps/tt`.

**The run failed**; missing: none. Last lines of its log:

```
c3_gy_ns = 85.0825
alpha_dc = 0.997256
alpha_pole_mhz = 21.5435
code = 13
sweeps: every code on the model filter
f0_code0_mhz = 2.79936
f0_code31_mhz = 1.45818
f0_at_code_mhz = 2.01992
q_at_code = 0.707438
f3db_at_code_mhz = 2.00624
sweeps: steps of 200 mV on the model filter
settle_step1_ns = 840
settle_step2_ns = 840
settle_step3_ns = 840
settle_step4_ns = 940
settle_ns = 940
sweeps: held record of 5000 samples, 400 mVpp at 100 kHz
held_gain_db = -0.0302643
thd_dbc = -73.3732
sfdr_db = 75.0828
```

