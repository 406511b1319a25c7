# Model sweeps at fast

Run on 2026-12-25 04:58 (UTC) at commit c60a731 with local changes by `make sweeps`, which ran

    signoff sim signoff/aaf.toml model_sweeps -j 3 --out build/sweeps/run

and exited with status 1. Run folder: `build/sweeps/run/spec/model_sweeps/fast`.

**The run failed**; missing: step.txt, held_spectrum.txt. Last lines of its log:

```
alpha_pole_mhz = 24.6239
code = 29
sweeps: every code on the model filter
f0_code0_mhz = 3.48443
f0_code31_mhz = 1.84063
f0_at_code_mhz = 1.89829
q_at_code = 0.694681
f3db_at_code_mhz = 1.8383
sweeps: steps of 200 mV on the model filter
Traceback (most recent call last):
  File "<frozen runpy>", line 198, in _run_module_as_main
  File "<frozen runpy>", line 88, in _run_code
  File "/work/main/model/sweeps.py", line 130, in <module>
    main()
  File "/work/main/model/sweeps.py", line 102, in main
    settle = step_settling(t, vin, vcm, out, hp, hn)
             ^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^
  File "/work/main/model/sweeps.py", line 60, in step_settling
    raise ValueError(f"step {i + 1}: the held samples still move at the end of the step")
ValueError: step 2: the held samples still move at the end of the step
```

