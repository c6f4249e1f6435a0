Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and reported the faults below, each with its failing case. A second reading of the plan and the specification added DR10 to DR14. The table gives each fault's severity, the fix that the design carries, the test or run that covers it, and where it stands now.

Severity is one of: blocks (a locked row fails), risks (a locked row or the main function can fail at some corner), or open (not yet judged by any run).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 16 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
