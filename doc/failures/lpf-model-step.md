# Filter model: the 1 ns step too long for the halved filter

## Failure

With C1, C2 and C3 halved and R cut to the plan's 4 kΩ, the unit tests of the real-number filter model (`tests/test_model.py` on `tests/cases/params_tt.txt`) failed: while the multiplier is linear the model sat 22.7 µV from the exact solution against the 20 µV it is held to, and 60.5 µV from a run of itself at a step fifty times finer against 50 µV.

## Cause

The model integrates by the trapezoidal rule with a longest step of 1 ns, a quarter of that for 16 ns after an input changes. R3·C3 fell from about 13 to 6.6 ns with C3 halved, so the network's fastest mode after a pump pulse is twice as fast, and the 1 ns steps that follow the fine span carry its error. A fine span of 24 or 32 ns left the errors as they were (22.6 µV), so the span was not the cause.

## Fix

The longest step is 0.5 ns (`model/lpf.sv`). Both tests pass. The model bench's cold starts on the committed tt file took 92.6 CPU-seconds, about what they took before.
