Tool notes
==========

Facts about the tools met while building the first cut, beyond those the team already keeps.

- signoff runs ngspice with ``set ngbehavior=hsa``. A plain ``ngspice -b`` run without it gave a
  different clamp level (1.72 against 1.54 uA at ss_cold) and a different operating point in the
  stability bench, so hand runs should load the same start-up file (``SPICE_USERINIT_DIR`` pointing
  at the run's ``spice`` folder under ``build/signoff``).
- ngspice prints every ``meas`` result under its own name, so a figure that a check gates must not be
  a ``meas`` name (``notes/bench_gating.rst``).
- xschem exits 10 when a symbol's pin directions differ from the schematic's iopins. It still writes
  the netlist, but make stops. Every pin of our symbols is ``inout``.
- After ``reset`` in a control block, the ``save`` list is gone, and a device current read with
  ``@m...[id]`` becomes a scalar. Repeat ``save`` after ``reset``.
- Default operating points land on a false point of the res_xhigh_po divider now and then; the
  sign-off options set ``gminsteps=0`` (``notes/divider_false_op.rst``).
