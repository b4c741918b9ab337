# Operating points of the DAC

An operating point of the DAC from zero volts never converged in plain Newton, even at 1000 iterations, and went through gmin stepping, about 1200 iterations with the default ten steps and 283 with three. One deck with every carry code as a copy of its own took 3.5 minutes, and a deck of the 30 seeds at 21 codes each (630 copies) had not finished after ten minutes. A DC sweep that stepped the code lines through ramps did not converge either.

Fix: the nominal states run one copy a deck with three gmin steps, and the seeds start every node from the nominal copy's value at the same code with .nodeset, which takes eight Newton iterations. The nodesets cost time that grows with the square of the deck, so a seed deck holds three codes, and the 210 decks take about 20 CPU seconds.
