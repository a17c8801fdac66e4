Design failures
===============

Each failure met while building the first transistor loop is kept here with its cause and its fix.

Loop and benches
----------------

Loop gain off by 2π in the linear model
  The behavioural loop settled about six times more slowly than the linear model of ``model/linear.py`` predicted. The model had multiplied the oscillator gain by 2π but left out the PFD's 1/2π, so it put the crossover at 2 MHz for the plan's values. The factors cancel, and the open-loop gain is Icp·K1·Z(s)/(N·s) with K1 in Hz/V. The model was corrected, a test evaluates G(s) by hand at 1 MHz, and the behavioural loop now settles as the model predicts.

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

Two-run form chosen on a loaded estimate
  A loop with only the PFD and the feedback path on transistors took 36 CPU minutes for 90 reference cycles while five other simulations ran, so the two-run form was built first. The whole transistor loop, measured once every block existed, took 24 to 29 CPU minutes a corner for 80 cycles, and the rows now use it. The two-run form stays as ``make loop-two``.

Operating point of the whole transistor loop
  The ten-cycle transistor run stopped at its first operating point (time step too small), because the initial conditions that start the ring forced one output to 0 V and the other to 0.72 V, a state that the ring's cross-coupled loads and the pumps' servo loops could not meet together. The ring outputs now start from 0.25 and 0.42 of vdd, which still starts the ring, and the operating point converges.

Oscillator
----------

Reference lost its supply rejection
  In the first reference of ``vco_vi`` (a Vgs/R loop with a follower) MP2 ran in triode at 1.14 V, so the reference moved 3.5 to 5.8% for 120 mV of supply, and the legs' channel-length modulation added about 2%. The loop was rebuilt with MN1, MN3 as its amplifier and MP5 copying the unit into R1. R1A lifts MP5's drain near the ring supply so that the legs' channel-length modulation cancels, and RC on ``zd`` cancels the control path's supply slope.

Second operating point of the reference
  The new reference loop had a second operating point at high current, and the DC solution landed on it. R3 degenerates MN3 and caps the loop current. The single solution was checked with ``.nodeset`` at three corners.

Temperature drift that changed with band
  The current-fed ring speeds up with temperature at a fixed current, by +12.9% at 0.6 mA and -4% at 4.6 mA, so one temperature coefficient of the reference left +4% at band 0 and -7.5% at band 7 over -40 to 125 °C. The step legs now use L = 0.2 µm against MP5's 0.5 µm so that the steps rise with temperature, the base legs use L = 1 µm, and MOFF runs above its zero-temperature-coefficient point so that the base current falls with temperature. The fixed-band drift is now 1.7 to 3.0% and the ``drift`` row holds at every corner.

K1 spread and thin overlap at slow
  K1 at the 1.0 GHz band spread -37% and +36% over the corners, and the overlap at slow was 5.09%, because the 1.0 GHz band moves up at slow where the ring gains less frequency per unit current. The control leg now grows 10% for each band (MC1, MC2, MC4, switched by the band bits), which leaves -26% and +24% and 8.2% of overlap.

Reference loop oscillated
  The reference loop oscillated at about 10 MHz, which a power-up run found and the 30-cycle frequency points had missed. MOFF's large gate on node ``a`` slowed the negative path, so MP2's direct path won. RA (about 104 kΩ) isolates MOFF's gate, and the ``vco`` bench now measures its 1.0 GHz point after a supply ramp and 1000 cycles of settling.

PFD
---

Outputs short of full swing
  The outputs reached only 0.3 to 0.9 of vdd, because the output chain was slow against a three-gate reset loop. The outputs are now taken from the loop inverter that starts the reset, through a short tapered driver.

NOR reset too slow
  The series PMOS of a NOR reset took about 55 ps. The reset is now a two-transistor NMOS stack inside each arm latch.

Complement pair skew
  A cross-coupled pair for the complements gave 31 to 43 ps of skew, or ``upb`` stopping 0.2 of vdd short. Each complement is now a pass gate and one inverter against two inverters, and the pairs cross within 10 ps at slow.

Gain kink near zero
  The gain had a kink of up to 28 ps at ±100 ps, because at reset the late side's nodes still carried the kick they got when the state gate fell. A faster set path, a weak long-channel arm pull-up and stacks with each side's own signal at the bottom left about 2 ps at ±20 and ±100 ps.

Window threshold spread
  The first window detector (L = 0.26 µm) took 0.3 to 0.6 ns to trip on the slow ramp at the slow corners. A minimum-length detector with a light load and a re-centred resistor hold the window at 1.14 to 1.79 ns over the corners.

Dividers and output buffer
--------------------------

Runt from a plain latch and gate
  The enable sweep found a runt at typical when ``en`` changed about 60 ps before ``in`` rose, because the latch still passed ``en`` when ``in`` rose and the gate's enable changed inside the high half. ``en`` is now sampled on the falling edge of ``in``, so the enable latch changes only early in the low half.

Metastable sampling latch
  A search toward the sampling instant at slow left a single sampling latch near 0.67 V for 300 to 500 ps, and the output then gave 250 to 300 ps pulses or one peaking at 1.0 V. A second sampling stage with full-strength clocked feedback was added, and the bench bisects toward the sampling instant. At the deepest point that the simulator resolves, the output gives a whole pulse or none.

Slow feedback edge
  The retiming flop's ``q`` rose in 64 to 77 ps at slow with a pass-gate slave and one output inverter. A clocked-inverter slave and a three-inverter taper give 44.5 ps.

Output edge
  An 8/16 µm last stage of ``out_buf`` rose in 80 ps into 150 fF at typical. A 10/20 µm last stage behind a 3.2/6.4 µm stage gives 68 ps.

Hold at the retiming flop
  The synthesised divider's terminal count changes 0.13 ns after the tap's rising edge at fast, inside the hold time of a flop clocked on the same edge. ``fb_retime`` captures on the tap's falling edge, which leaves about 2.8 ns of hold and 0.95 ns of setup at 200 MHz and slow.

Feedback divider
----------------

Stale measures hid a wrong connection
  The first divider bench ended its edge search on a failed measure, and a netlist whose wrap ignored ``nsel`` still printed ``divides_ok = 1``, because failed measures kept old values. The number of edges is now fixed by the reset timing, every measure starts at an impossible value and is tested, and a miss prints a figure far outside its limit.

Reset released on a clock edge
  The first divider bench released reset exactly on a clock edge, a race with the flops' recovery. Clock edges now fall on whole periods and reset is released a quarter period after one.

Charge pumps
------------

Transfer path skew added to the net mismatch
  A first CP_l whose transfer path had its two halves mirrored from one current gave a nominal net mismatch of +45% at 0.35 V and -35% at 0.85 V at typical, because the PMOS-to-NMOS skew of the transfer path enters the filter with the same sign on up and on down and is magnified 2α/(1 - α) times. A replica branch held at the buffered node voltage now servoes the transfer path's PMOS sources to its NMOS sinks in both pumps, which leaves 0.1 to 2.2% over the corners and -15.0 to +16.5% at 3σ over 30 samples.

Servo amplifier out of its range
  A plain complementary servo amplifier went into triode while driving the PMOS gate (0.5 to 0.7 V) with its input at a window end, so the replica node sat 106 mV off at slow and 0.85 V and the mismatch was -33%. The amplifier's outputs are now mirrored, so that its output level is free of its input level, and longer mirror loads took its offset from 4 mV to about 2 mV.

Servo settling after every enable
  The servo took 1.5 to 3 µs to settle after each enable, slewing through 2.7 pF of gates and its compensation capacitor. The pump cores now run whenever the bias runs, and ``en`` only gates the outputs.

Start-up helpers conducting in the window
  Start-up devices with their gates on ``vcp`` and sources on the replica node conducted at the top of the window and gave -42% at fast and 0.35 V. They were removed.

Junction leakage at 125 °C
  The idle pumps leaked 3.4 nA at slow and 0.35 V, mostly p+ junction leakage of about 70 pA for each µm of PMOS width. Wide series enable gates added more. Halving the gate PMOS and moving the enable into NAND and NOR gating of the pulses took it to 0.82 nA, and removing output dummies that had doubled it left 1.66 nA at slow in the pump bench.

Shared transfer source
  One transfer source shared by the up and down paths split its current between ``vcp`` and ``vcz`` while both pulses overlapped, and its drain moved 25 mV, which left -0.15 to +0.85 fC a cycle. Up and down now have transfer pairs of their own.

Bias reference offset
  bias_gen's reference was up to 27 mV (9%) off, from an input pair in triode, mirror drain-voltage mismatch and a leaking start-up device. A narrow long pair, a cascoded load and a long start-up device leave at most 3.5 mV at the three corners.
