# Loop bench lost its models to a shared .spiceinit

The CI run on a clean clone of 3aa9d10 failed at ss, because the loop bench's probe preset1 ran with no BSIM-CMG model: ngspice ignored the model type bsimcmg_va and then found no nmos_lvt. The loop bench runs its lean probes two at a time in one folder, and every run wrote the folder's .spiceinit again before it started, which empties the file and then fills it. An ngspice that read the file in that moment loaded no OSDI model. Every run now leaves the file alone when it already holds the right text, and otherwise writes a copy beside it and renames that over it in one step, so that a reader sees either the old file or the new one whole. The same bench had passed at ss by hand on 93e0b05 and in earlier CI runs, since the window is short.
