# Datasheet plots

The plots in doc/ are drawn by post/datasheet_plots.tcl with gnuplot (Debian package gnuplot-nox) from the run folders that signoff leaves, `RUN/spec/BENCH/CORNER...`. Each plot takes the worst run folder of its bench and names it, with the netlist, in its title.

| PNG | Bench and record | Worst run folder by |
|---|---|---|
| ramp_linearity.png | ramp, ramp.txt (200 MS/s runs only) | the larger of DNL and INL |
| sine_codes.png | sine, sine.txt | the largest code error after the delay fit |
| wake.png | wake, wake.txt (PD, NBIAS and D[3:0]) | the longest wake |
| model_transitions.png | agreement, transitions.txt (`k model_mv transistor_mv`) | the largest difference |

`make plots` reads build/signoff/gunsol, where `signoff run signoff/gunsol.toml` leaves its runs. PLOT_RUN names another run, a plot can take its own (LINEARITY_RUN, SINE_RUN, WAKE_RUN, TRANSITIONS_RUN), and PLOTS picks the plots. A missing run folder or record stops the script with a message.

The four PNGs now in doc/ were drawn by `make plots` from the run folders of the clean-clone run of
`.ci/run` on commit d42024d, copied into build/signoff/gunsol of this tree, after the plots' titles
learnt to name the frontend's netlist as well as the array's. They come from transistors with the
extracted frontend and array, and the agreement's transitions from the model and those transistors.
