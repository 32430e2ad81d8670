# Plots: the model's codes file had gained a column

`python3 -m missca.plots` on the clean-clone run of 3259545 stopped at the model's sweep: "expected 4 columns, found 5". The model bench's codes file had gained each column's reset edge as a fifth column when the odd columns' shift entered the model, and the plot script still read four. Its test wrote four-column rows of its own, so it passed. The linearity and code-error plots in doc/ were still those of the run before that change. The column count now stands once beside the model's reader and the plot script uses it, and a test feeds the plot script a four-column file, which must fail. The five plots were then redrawn from the tt corner of that run.
