# Datasheet plots

The plots in doc/ are drawn by post/datasheet_plots.tcl with gnuplot (Debian package gnuplot-nox) from the run folders that signoff leaves, `RUN/spec/BENCH/CORNER...`. Each plot takes the worst run folder of its bench and names it, with the netlist, in its title.

| PNG | Bench and record | Worst run folder by |
|---|---|---|
| ramp_linearity.png | ramp, ramp.txt (200 MS/s runs only) | the larger of DNL and INL |
| sine_codes.png | sine, sine.txt | the largest code error after the delay fit |
| wake.png | wake, wake.txt (PD, NBIAS and D[3:0]) | the longest wake |
| model_transitions.png | agreement, transitions.txt (`k model_mv transistor_mv`) | the largest difference |

`make plots` reads build/signoff/gunsol, where `signoff run signoff/gunsol.toml` leaves its runs. PLOT_RUN names another run, a plot can take its own (LINEARITY_RUN, SINE_RUN, WAKE_RUN, TRANSITIONS_RUN), and PLOTS picks the plots. A missing run folder or record stops the script with a message.

The ramp, sine and wake PNGs now in doc/ were drawn by `make plots` inside the clean-clone run of
`.ci/run` on commit 220fcd8, from its `signoff run signoff/gunsol.toml`, and copied here. They come
from transistors with the extracted frontend and array. In that run the agreement bench gave no
record at ff_hot, so `make plots` stopped there, and model_transitions.png was drawn afterwards by
`make plots PLOTS=transitions TRANSITIONS_RUN=build/try/agreement` from a run of `signoff sim
signoff/gunsol.toml agreement` at the three corners with the trip search at a 10 ps step.
