======================================
keitrimreceiver design notes
======================================

Each design failure met while building the macro is kept here with its
cause and its fix. Figures name the run that gave them.

1 Benches
=========

1.1 Tank file names in the ngspice loop
---------------------------------------

The tank bench wrote its eight sweeps as ``tank$step.txt``. ngspice read
``$step.txt`` as one variable name and stopped with "no such variable".
The files are now written as ``tank_$step``.

1.2 Noise summary with one frequency point
------------------------------------------

A noise sweep of one point gave a table of one row, which the table
reader rejects. The noise bench sweeps three points around 2.44 GHz and
takes the middle one. The ``all`` vector list of the noise summary writes
the frequency scale twice, so the reader now accepts a name that heads two
equal columns and still rejects one that heads two different columns.
