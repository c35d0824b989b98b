# Datasheet plots

The plots in doc/ are drawn by post/datasheet_plots.tcl with gnuplot (Debian package gnuplot-nox) from the run folders that signoff leaves, `RUN/spec/BENCH/CORNER...`. Each plot takes the worst run folder of its bench and names it, with the netlist, in its title.

| PNG | Bench and record | Worst run folder by |
|---|---|---|
| ramp_linearity.png | ramp, ramp.txt (200 MS/s runs only) | the larger of DNL and INL |
| sine_codes.png | sine, sine.txt | the largest code error after the delay fit |
| wake.png | wake, wake.txt (PD, NBIAS and D[3:0]) | the longest wake |
| model_transitions.png | agreement, transitions.txt (`k model_mv transistor_mv`) | the largest difference |

`make plots` reads build/signoff/gunsol, where `signoff run signoff/gunsol.toml` leaves its runs. PLOT_RUN names another run, a plot can take its own (LINEARITY_RUN, SINE_RUN, WAKE_RUN, TRANSITIONS_RUN), and PLOTS picks the plots. A missing run folder or record stops the script with a message.

The PNGs now in doc/ were drawn with

    make plots PLOTS="linearity sine wake" LINEARITY_RUN=build/mismatch/ramp \
        SINE_RUN=build/sim-sine-tt WAKE_RUN=build/sim-wake-tt

so they come from tt alone, on transistors with the extracted comparator array. The linearity plot is the worst of the 30 samples of `make mismatch` (sample 9, INL 0.351 LSB). The sine and wake plots come from `signoff sim signoff/gunsol.toml sine --corner tt` and the same for wake (three samples, each waking in 22.5 ns). They should be redrawn from a whole `signoff run`, which covers every corner. model_transitions.png is not drawn yet, because the agreement bench does not exist yet. Its plot has only been tried on a file made for the tests.
