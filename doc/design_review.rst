Design review
=============

The plan was reviewed before circuit work, and the cases below were worked through it.
R1 to R10 came from the first review and changed the plan before any circuit was drawn.
C1 and C2 came from a second reading of the plan and were checked against the circuits.
Each figure names the run that made it. All are schematic figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
