=====================
Radtank review table
=====================

The project's review table, as the Radtank specification and the Radtank architecture (section
"Project") name it: each finding of the Radtank design review, with its failing case, its severity,
the fix or the reason for none, the test or run that covers it, and its state. Severity is the
review's: the first round's fifteen findings were each counted among its reviewers' five serious
faults; the later cases carry the severity the review gave them (medium or high), or, for the
second review's three cases, the effect the case had on the plan as written.

States:

- **met**: the covering test exists, ran in the named run, and passes.
- **unmet**: the covering test exists and ran, and fails; its row stands in ``signoff/pending``
  with its best figure.
- **not built**: the covering test does not exist yet; it stands in ``signoff/pending``.

Runs named here: *CI-6* is the CI run of this issue's final commit (``.ci/run`` on a clean clone
with an empty HOME: ``signoff run`` whole on ``signoff/radtank.toml`` and
``signoff/ilfd_core.toml``), whose figures the Radtank datasheet and the Radtank CI times give.

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 24 20 18

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - State
TABLE_ROWS
