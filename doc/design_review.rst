Design review
=============

The plan of the converter was reviewed against the specification before any circuit was drawn,
and read a second time later. Each finding below is a concrete case that breaks the plan, worked
with the kit's numbers. Nothing was simulated during the review itself. The last column names
the test or run that now covers the case, and says plainly where that run does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
