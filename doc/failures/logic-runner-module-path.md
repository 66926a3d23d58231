# cocotb found no test module under signoff

The first `signoff sim signoff/ventankpll.toml logic --out build/work/logic/sim -j 1` printed every case as failed and exited 1 with "the simulator gave no result", because the simulator's Python raised `ModuleNotFoundError: No module named 'cases'`. The runner of cocotb 2.1 sets the simulator's `PYTHONPATH` from its own `sys.path` and drops the one given in `extra_env`. By hand the runs had passed only because the test folder was then `benches/logic` itself.

The bench now puts the project root and `benches/logic` on `sys.path` before it calls the runner, and runs the simulator in the work folder. The missing results were caught as a crash, as intended.
