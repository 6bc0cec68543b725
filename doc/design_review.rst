Design review of the channel plan
=================================

The plan was read by reviewers who had only the specification and the plan, and who hunted one kind of
failure each. The table keeps every failing case that held, the fix taken into the design, and the run
or test that shows it. R1 to R11 come from the first reading and S1 to S6 from a second one. No limit
was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
RESULTS_TABLE
