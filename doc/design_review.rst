Filkor design review
====================

The plan was reviewed before any circuit was designed, by reviewers who had only the specification
and the plan. They worked concrete cases by hand and reported the faults they could show. The plan was
fixed for each finding below and no requirement was eased. The last column gives the run that covers
each finding and its result so far. Results are from the schematic (no extracted layout yet) and name
the bench that made them.

Findings on the plan
--------------------

RESULTS_TABLE

Calibration load
----------------

A second review of the plan found that the start-up calibration has no defined load. With only the
3.5 uA divider on OUT, a 256-cycle window sees about three pulses per code, so the codes tie or are
ranked by where a pulse falls in the window. The case holds for the plan. The proposed change adds a
switched on-chip sink of about 100 uA on OUT, turned on by ``filkor_cal`` during calibration. That
change was reviewed in its own right, by a reviewer who had only the specification and the changed
plan, before any design work on it:

CALLOAD_TABLE

The calibration logic is not built yet, so none of this is designed or simulated. The rules above
stand for it, and the calibration row, the cell and the review cases stay on the pending list.
