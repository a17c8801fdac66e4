Design failures
===============

Each failure met while building the first transistor loop is kept here with its cause and its fix.

Loop and benches
----------------

Loop gain off by 2π in the linear model
  The behavioural loop settled about six times more slowly than the linear model of ``pll/loopgain.py`` predicted. The model had multiplied the oscillator gain by 2π but left out the PFD's 1/2π, so it put the crossover at 2 MHz for the plan's values. The factors cancel, and the open-loop gain is Icp·K1·Z(s)/(N·s) with K1 in Hz/V. The model was corrected, a test evaluates G(s) by hand at 1 MHz, and the behavioural loop now settles as the model predicts.

Behavioural oscillator table with a negative frequency
  The behavioural oscillator's control table started below 0 Hz, which the simulator replaced with 1e-16 Hz, so the gain of the stand-in was 2% off and the loop pulled in from a wrong preset. The table now spans only positive frequencies.

First feedback edge without a reference edge
  In the first loop run the feedback edge that arrived before any reference edge left the PFD's DN flop set. The first reference edge then reset it, and every later cycle saw the feedback 31.5 ns early instead of 0.5 ns late. The reference now starts one step ahead of the first feedback edge, and the pump is enabled 4 ns after that first pair, when no pulse is active.

Reference driver delay
  The two driver inverters delay the reference by about 110 ps, so the first step measured 386 ps instead of 500 ps. The free run now measures the driver's delay and the reference source is moved ahead by it.

Time step too small on the reference supply
  A piecewise-linear reference with four corners for every edge stopped the simulator near 4 µs with a time step of 2.5e-23 s on the driver's supply. The reference is now a pulse source with the same edges.

Loop filter bench with floating nodes
  The filter bench's operating point failed, because both capacitor nodes floated behind the open precharge switches. The precharge input is now high from the start, so the operating point is defined, and the nodes start from 0.35 and 0.85 V by initial conditions.
