Design review
=============

The plan was reviewed against the specification before design work started. Each finding below
is a case that was worked through by hand and Python arithmetic on the kit's model files, with the
fix that went into the plan and the bench or run that covers it now. Severity is serious where the
case breaks a binding row and minor where it breaks a figure or a procedure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Under the constant-gm bias every resistor drop scales as 1/(mobility x R), so the drops are
       largest at ss_hot. Loads sized at ss_cold leave the IF pair, its tails and the DAC cells in
       triode at ss_hot and 1.62 V.
     - serious
     - Resistor-loaded stages and the DAC are sized at ss_hot and 1.62 V with the DAC at code 0
       and 63. The IF load is 1.3 kohm, the unit current 1.92 uA, and the IF degeneration sits
       between split tails so that it carries no DC.
     - headroom bench and its row (least Vds - Vdsat at least 50 mV) at every corner
   * - R2
     - A Q = 10 drain tank tuned mostly by MIM capacitance moves about 5% at the MIM corners and
       loses 2 to 3.3 dB of gain at 2.442 GHz.
     - serious
     - The tank is damped by a res_high_po shunt to a loaded Q of about 3, so the LNA gain is gm
       times a poly resistor and tracks the bias.
     - lna_sp prints the tank's peak frequency and S21 at 2.442 GHz, and frontend.gain_db runs at
       every corner
   * - R3
     - With about 140 transistors a 1.7 us whole-circuit run costs about 6 CPU minutes, and one CI
       pass came to about 220 CPU minutes, past CI's limit on 2 cores.
     - serious
     - Transients start from the operating point and end soon after what they measure (cal about
       0.99 us, frontend 1.56 us). Mismatch runs are 3 samples at each corner and 10 at typical.
     - ``make test`` prints the CPU seconds of one frontend run and one cal run
   * - R4
     - A search started 0.2 us after a supply ramp finishes before the bias, DAC and comparator are
       powered, so its code is arbitrary.
     - serious
     - A separate poweron bench at typical ramps the supply from zero, waits for the bias, starts the
       LO 100 ns before CAL_EN, then runs the search and the tone. frontend and cal start from the
       operating point.
     - poweron bench and the row function_typ
   * - R5
     - A second CAL_EN edge without reset ran a full search with CAL_DONE still high, and an edge or
       a reset during a search was undefined.
     - serious
     - Each synchronised CAL_EN rising edge clears CAL_DONE and restarts the search, also during
       one. RST_N clears everything. A search ends 27 or 28 clocks after the edge.
     - the search's testbench (two enables, enable during a search, reset during a search, edge
       swept over one clock period) and the whole-circuit two-enable run, ``make twice``
   * - R6
     - Bit 0 is committed on the edge that raises CAL_DONE, so the last 5 mV step can still be
       settling where the offset was read.
     - minor
     - The offset is averaged over whole LO periods from 20 ns to 60 ns after CAL_DONE.
     - the timeline of the cal bench and of scripts/ifmeas.py, with its unit tests
   * - R7
     - The search ends on the last code on one side of zero, so the residual is up to a full step
       (5.6 mV at ss_hot), not half a step.
     - minor
     - The residual budget takes the full step, about 23 mV in all against 30 mV. No half-unit cell
       is fitted.
     - the search's testbench sweeps the raw offset across one step in both signs and prints the
       largest residual
   * - R8
     - A -50 dBm tone present during the search is 30 to 56 mV at the IF and can set a wrong MSB.
     - minor
     - The RF input must stay below -65 dBm during the search. This is a condition of use for the
       datasheet, not a circuit change.
     - not run yet: a cal run at typical with a -65 dBm tone from the start
   * - R9
     - A start-up leg that stays partly on still passes the start-up row, which measures settling
       to the bias's own final value.
     - minor
     - The startup bench also prints the leg's current after settling.
     - startup.leg_ua at every corner
   * - R10
     - Moving gain into the IF stage at fixed current lowers its own intercept faster than it helps
       the chain's.
     - minor
     - The IIP3 stretch row needs more IF current or a feedback IF stage, and the 30 dB gain row
       comes first.
     - not run yet: the model's iip3_dbm beside frontend.gain_db
   * - R11
     - The constant-gm bias gives the LNA about 1.5 mA at ss_cold and 2.6 mA at ff_cold, not
       2.5 mA everywhere.
     - minor
     - gm is held, and with it the input match. The LNA current is 2.5 mA at typical and is printed
       beside the noise figure at every corner.
     - lna_noise.id_ma at every corner
