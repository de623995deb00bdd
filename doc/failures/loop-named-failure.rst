Traceback instead of a named failure
====================================

A loop bench run at tt stopped in the T2D transfer with a Python traceback, although
``benches/loop.py`` catches the simulation errors of its benches and prints ``loop failed:``.

Cause: ``benches/t2d.py`` imports the run helpers as a top-level module (``import spice``) while
``benches/loop.py`` imports them as ``benches.spice``. Python then holds two copies of the module,
and the ``SimError`` that the T2D bench raised was not the class that the loop bench caught.

Fix: the loop bench catches ``RuntimeError``, the base of every ``SimError`` copy, beside
``ValueError``, ``KeyError`` and ``OSError``, prints ``loop failed:`` with the message and exits
with status 1. The next run at tt, with a DCO bench that could not parse, ended with
``loop failed: ngspice failed on .../dco_tuning.sp: Error: RHS ... invalid``.
