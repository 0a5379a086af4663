# Start-up fault reported as unmeasured

## Problem
The sign-off run of commit 42e6620 planted the start-up fault (the base switch M70's gate wired to vcore in both views) and the core never started at any corner, but the faults check failed: "no item of spec:core_startup went from pass to fail", because all six startup runs gave no value.

## Cause
The startup post raised an error for a dead tank, so the row was unmeasured rather than failed, and signoff counts an unmeasured row as no catch.

## Fix
A case that has not started by the end of the run is reported with the time it was watched after bias_en, about 95 ns, as a lower bound of its start-up time, and the post says so. That fails the row's 50 ns. A run watched less than 90 ns still raises, so a short run can't report a bound that passes. The post run by hand on that fault run's tt folder printed t_start_ns = 94.897, and on the clean ss_cold, 70 C folder the same 26.110 ns as the sign-off run. The whole sign-off run was not repeated after this change.
