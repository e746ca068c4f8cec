Datasheet plots
===============

Each PNG is made by ``make plots``, which runs the plot decks in records
through ``signoff sim records/records.toml BENCH --corner CORNER`` and then
gnuplot on plots.gp. Every plot names its run and its corners in its title.
Every block is extracted. step.png comes from ``make step`` instead, which
runs records/step.sp the same way and then gnuplot on step.gp, and
range_change.png from ``make range_change``, which runs
records/range_change.sp and then gnuplot on range_change.gp.

.. list-table::
   :header-rows: 1

   * - Plot
     - Contents
     - Bench and corners
   * - transfer.png
     - out against sensor current, and its deviation from the best-fit line
     - plot_transfer, typical
   * - copy_error.png
     - copy error over the range
     - plot_transfer, typical, slow_cold and fast_hot
   * - a1_loop.png
     - A1 loop gain and phase at the six Rct values of the A1 loop bench
     - plot_a1, typical
   * - a2_loop.png
     - A2 loop gain and phase at 60.6 nA and 4.895 uA, double injection
     - plot_a2, typical
   * - noise.png
     - input-referred current noise density at 4.895 uA
     - plot_noise, typical, slow_cold and fast_hot
   * - step.png
     - out and the potential error after a step of Rct both ways
     - step, slow_cold
   * - range_change.png
     - out, sum and the potential error as high_gain switches the range at 1 uA
     - range_change_plot, slow_cold
