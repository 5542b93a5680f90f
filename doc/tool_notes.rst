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
- The pin order of an xschem symbol sets the port order of the subcircuit it netlists, whatever the
  order of the iopins in the schematic. The instance lines in ``spice/toula_core.spice`` follow the
  symbols.
- xschem also exits 10 when two instances overlap exactly, as a copied device left on top of its
  original does.
- Two ``signoff sim`` runs of the same configuration and bench at the same time share one run
  folder under ``build/signoff`` and spoil each other. Parallel hand runs use copies of the
  configuration under other names.
- Magic extracts the pass array as one device per finger (128 fingers), which made a whole-regulator
  transient about four times slower than on the schematic (``load_step`` at tt took 55 s against
  12 s).
- ngspice's ``optran`` command in a control block sets, for the next ``op``, whether Newton's first
  iteration, gmin stepping and source stepping run (``optran 0 0 1 100n 10u 0`` steps the sources
  alone). A second ``op`` makes a new plot, so vectors of an earlier ``ac`` plot are best named
  through ``$curplot`` saved at the time.
- ngspice reports an overflow inside the res_xhigh_po model's expression (``out of range for ^``)
  as an error even when the search that met it goes on to a good operating point, and signoff
  counts any such error as a failed run.
- signoff flags a figure that sits far below its limit as a possible unit slip; the bench's
  ``as_printed`` list confirms that the figure is printed in the row's unit.
- While any cell of a configuration runs from its schematic, signoff labels every row "on the
  schematic", even where the drawn cells are simulated from their extracted netlists.
- A cell's ``extracted`` key in the main configuration takes a netlist of our own in place of
  Magic's; signoff matches it against the schematic before it simulates it (a fixed-tail width
  changed in the netlist alone was refused). ``tools/merge_fingers.py`` writes Magic's extraction
  with parallel fingers as one multi-finger device, which took the load step at tt from 61 s to
  24 s. The kit's MOSFET mismatch scales as 1/sqrt(l*w) with w the total width, so a merged device
  draws the same spread as its fingers.
- ``signoff sim --samples`` takes 0 or 2 and more. Sample N of a run without ``--seed`` uses seed N,
  and with ``--seed S`` the seeds run from S*10000 + 1, so one sample of a CI row is repeated with
  ``--samples N`` and read from the run folder of sample N.
- ngspice draws the mismatch of each device in netlist order, so adding devices to one cell gives
  the cells netlisted after it other draws under the same seed.
- The res_xhigh_po overflow also stops transients from zero in some mismatch samples;
  ``option rshunt=1e12`` in the deck takes them through.
- ``.noise`` with KLU is refused, and a ``save`` list without the noise vectors makes it stop with
  a misleading convergence message. The res_xhigh_po body is a B source, which makes no noise, so
  the divider's thermal noise is added back by the noise bench.
- In a control block, ``>`` and ``<`` inside ``let`` are read as output redirection ("ambiguous
  output redirect"); ``gt`` and ``lt`` compare there. Inside ``if`` the symbols work.
- ``optran``'s transient reads each time-dependent source at time zero for its whole length, so a
  supply written as ``pwl(0 0 10u 1.8)`` stays at 0 V there (VOUT read 0 V), while ``op`` takes
  the source's ``dc`` value. A bench that searches by transient gives such sources their final
  value at time zero, or a plain ``dc`` value.
- ``let`` makes its vector in the current plot, and ``op``, ``ac`` and ``reset`` change that
  plot, so loop counters of a search loop are made after ``setplot const``. Shell variables made
  with ``set`` survive ``reset``.
- A transient from zero with ``uic`` starts every source at its time-zero value; without it the
  initial operating point takes each source's ``dc`` value where one is given (ngspice notes "dc
  value used for op instead of transient time=0 value").
- signoff gives ngspice a start-up file of its own (``set ngbehavior=hsa``, ``num_threads=1`` and
  others) through ``SPICE_USERINIT_DIR``. A run folder's ``run.sp`` started by hand without it can
  reach another operating point; set ``SPICE_USERINIT_DIR`` to the ``spice`` folder of the signoff
  run first.
