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
     - the row offset_tone: a whole-circuit cal run at typical with a -65 dBm tone from the start
       of the search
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
       comes first. Three attempts on the mixer's transconductor are recorded in the design notes
       (Chain linearity); the one that met the row cost the gain rows at the hot crossings.
     - iip3 (model bench) printed at every corner, beside conv_gain
   * - R11
     - The constant-gm bias gives the LNA about 1.5 mA at ss_cold and 2.6 mA at ff_cold, not
       2.5 mA everywhere.
     - minor
     - gm is held, and with it the input match. The LNA current is 2.5 mA at typical and is printed
       beside the noise figure at every corner.
     - lna_noise.id_ma at every corner

Review of the first circuit
---------------------------

The first circuit was read as netlists and waveforms, its CI was rerun, and short runs were made at
the corners and at one crossing. R12 to R18 and R21 were each seen in that circuit. R19 and R20
were found by reading the plan for the model and the search's bench, before either was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R12
     - At ff, 105 C, 1.62 V with low resistors the least Vds - Vdsat was 23 mV (DAC switch on the low
       IF output), the IF common mode 0.91 V and the conversion gain 34.4 dB. Under the strong-inversion
       constant-gm bias every drop goes as 1/(mobility x R), so this crossing, not ss_hot, sets the
       largest drops.
     - serious
     - The bias core now runs near weak inversion, where its current goes as n kT/q ln(K)/R and every
       res_high_po drop nearly as n kT/q, with little dependence on mobility. At the crossing the
       least margin is now 159 mV and the IF common mode 1.04 V.
     - the row headroom_hot_low (headroom at ff_cold moved to 105 C and 1.62 V), and the crossings
       record
   * - R13
     - The DAC spanned +-148 mV at tt, +-97 mV at ss_cold and +-207 mV at the crossing, a 2.1:1
       spread, so at ss_cold the span was only 3.6 times the raw offset's sigma.
     - serious
     - The same bias change makes the span go as absolute temperature: +-158 mV at tt, +-122 mV at
       ss_cold and +-189 mV at the crossing (1.54:1), with the reference resized to 9.8 units. The
       span still comes from the constant-gm bias and tracks the IF load.
     - the row dac_span (headroom.span_mv at least 4.5 sigma of the raw offset, 108 mV) at every
       corner; the dac_step bench's figures in a tested post script
   * - R14
     - lna_sp loaded the LNA drain with a 50 ohm port, which is not its operating load.
     - minor
     - S11 is taken from a one-port run with port 2 open, so the LNA drives its tank and the mixer.
       The two-port run is kept for mu and the tank's peak.
     - lna_sp.s11_db and the unit tests of scripts/lnameas.py
   * - R15
     - The least mu fell on the last point of a sweep that ended at 10 GHz.
     - minor
     - The sweep runs to 30 GHz and prints where the least lies. It still lies at the top end (1.003
       at 30 GHz), because mu tends to 1/abs(S22) from above as the output capacitance shorts port 2.
       mu stays above 1 over the whole sweep, so the LNA was not changed.
     - lna_sp.mu_min and mu_min_ghz at every corner
   * - R16
     - The headroom bench was a DC point with the LO idle, where both switches conduct.
     - minor
     - The bench also runs ten LO periods and takes the least Vds - Vdsat of the mixer's
       transconductor and the LO buffer's tail over the last five. The least is 184 mV at
       ss_cold and 149 mV over the crossings (ss with low resistors, 105 C), against 252 mV at tt.
     - headroom.lo_margin_mv, part of the headroom row
   * - R17
     - All seven schematics were devices joined only by net labels.
     - serious
     - All seven are redrawn as circuits with wires, signal from left to right and supplies at top
       and bottom, and every inner net carries a name from a wire label.
     - the drawn cells' schematics, which LVS compares with their layouts; the netlists of the
       other four, which hold no net1 and up
   * - R18
     - Magic extracts every finger as its own transistor, so the drawn core would raise the
       whole-circuit run cost several times.
     - serious
     - Each drawn cell's extraction is folded back into one instance a device, with every wiring
       capacitor kept (scripts/fold_fingers.py, run at build time). Capacitance-only extraction gives
       every finger of a device the same nets, so the fold is exact.
     - ``make test`` prints the CPU seconds of one frontend, cal and poweron run
   * - R19
     - A DAC whose MSB has 31 units leaves codes 31 and 32 equal. Neither the model's gain row nor
       the residual row notices it, so the planned circuit fault could not move a figure of the
       model.
     - serious
     - The model bench measures the DAC's IF output at all 64 codes at each corner, and a row holds
       every step between 0.5 and 1.5 times the mean step.
     - the rows dac_steps_low and dac_steps_high, and the planted fault dac_msb_31_units, which
       dac_steps_low catches while model_gain passes
   * - R20
     - The search's bench runs in a folder of its own and cannot read the DAC steps that the model
       bench measures, because benches share no results.
     - serious
     - The search's bench models the DAC as 63 ideal unit currents with a drawn unit mismatch of 1%
       sigma and says so. The measured transfer is judged by the model's own rows.
     - the row logic_bench (tests/sar/tb_sar_bench.sv) and the planted fault sar_dropped_restart
   * - R21
     - A -65 dBm tone during the search left 11.8, 7.0 and 2.3 mV of residual at three tone phases,
       against 2.3 mV without it.
     - serious
     - The search mutes the LNA (lna_on low pulls the cascode gate to vss) from the CAL_EN edge until
       its last decision. The tone then moves the residual by less than 0.1 mV.
     - the row offset_tone (cal run at tt with the tone until CAL_DONE) and the search's testbench,
       which checks the mute at every strobe
   * - R35
     - A 2 us power-down at ss_cold left charge on gate_n that the start-up leg took for a running
       core, and the search then left 102 to 127 mV.
     - serious
     - The leg reads the PMOS side, which keeps no charge.
     - the rows restart_wait and offset_powercycle

Cases from a second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - Resistor drops peak hot with low resistors, not at ss_hot, and the IF pair leaves saturation
       there.
     - serious
     - The same case as R12, with the same fix.
     - the row headroom_hot_low and the crossings record
   * - P2
     - A tone at the allowed -65 dBm during the search adds up to 11 mV at the comparator.
     - serious
     - The same case as R21. The LNA is muted, so the allowed level during the search stays at
       -65 dBm.
     - the row offset_tone
   * - P3
     - A wait before CAL_EN taken from a typical power-up run could be too short at the slow
       corners.
     - minor
     - The datasheet's wait is 1 us after the supply passes 90%, held by a row at every corner. The
       slowest start-up over the corners and the crossings, from a ramp and after a power-down of
       0.2 to 100 us, is 0.48 us (ss, -40 C, 1.62 V, low resistors).
     - the rows startup_wait and restart_wait, and the poweron and powercycle benches, which raise
       CAL_EN 1 us after supply good

Review of the quadrature plan
-----------------------------

The plan's quadrature mode was read against the cells as built, by hand and with the kit's mismatch
expressions. The entries below are the findings that the cells for two channels and the search over
two channels answer. The rest of that review (the CI time of the second channel and the image
rejection rows) belongs to the Q channel on the top level, and stays on the list of open items until
it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R22
     - The mixer's own 1 x 0.15 um reference has about 20 mV of threshold sigma. Two mixers on
       separate references differ by 0.82 dB and 2.5 degrees (sigma), about 24 dB of image rejection
       at one sigma.
     - serious
     - The two mixers share one reference node (their ibias pins tied, fed twice the current), so
       only the transconductors' own mismatch separates the channels. An enable opens the
       transconductor's gate feed with a transmission gate and pulls the gate to vss, and the mixer
       is redrawn with it.
     - ``make match``: 30 samples of two drawn LO buffers in quadrature, two drawn mixers and two IF
       amplifiers on shared references give 0.111 dB and 0.30 degrees of sigma at tt (33.4 dB of
       image rejection at three sigma) and 0.139 dB and 0.41 degrees at ss_cold (31.3 dB). The
       mixer's own configuration with the enable (DRC, LVS, extraction, mixer_gain, the planted
       finger fault).
   * - R23
     - The IF amplifier's 1.41 x 1.4 um degeneration resistor has about 2% sigma and gives 0.16 dB of
       I/Q gain sigma on its own.
     - serious
     - The resistor is 5.73 x 9.31 um (600.1 ohm against 600.3 ohm before), and the two IF
       amplifiers share their tail reference behind an enable built as in the mixer.
     - ``make match``: two IF amplifiers on one shared reference over 40 samples at tt, 0.035 dB
       and 0.002 degrees of sigma
   * - R25
     - Switching the four 64 um Q outputs at their gates onto gate_p takes 1 to 1.5 pC from the node
       and starves every block, the LNA included, until the core recovers.
     - serious
     - ib_lo_q and ib_dac_q are steered in their drains between the output and a dump to vss, so the
       mirrors stay saturated and gate_p sees no charge step. On a q_on edge gate_p moved 0.34 mV
       and the LNA's bias current was within 0.2% after 5 ns (tt and ss_cold, bias deck outside the
       repository).
     - the rows startup and startup_wait at every corner, and the planted fault cut_startup_leg. The
       wait after an IQ_EN change at the top level comes with the Q channel.
   * - R26
     - A bit drawn as one device of 2^k fingers draws one mismatch on its total width, so its
       current sigma is 4.49 times a unit's for 32 fingers, not sqrt(32) = 5.66.
     - minor
     - Each bit is one device of 2^k fingers of the 1 x 4 um unit, which halves the whole-circuit
       runs' DAC instances. The datasheet says that the simulated DAC mismatch is about 20% lower
       than with separate units.
     - ``make match-dac``: one unit against one 32-finger bit over 100 samples at tt, 4.54 against
       the kit's 4.49. dac_step (row dac_settle), the model's step rows and the planted fault
       dac_msb_31_units at every corner.
   * - R27
     - CAL_EN is sampled on rising CLK edges, so a pulse that spans none starts nothing. A 10 ns pulse
       from 50 to 60 ns (edges at 46.9 and 78.1 ns) started no search, and no document said so.
     - minor
     - The datasheet's timing table gives the least CAL_EN high time and low time as two CLK
       periods. A pulse that long always has one clean sample, even when the edge next to it
       leaves the first flop metastable.
     - the search's testbench, which pulses CAL_EN for 10 ns between two edges and for 10 ns ending
       2 ns before one (no search, codes and CAL_DONE unchanged), for two periods at four phases of
       CLK (exactly one search with the right codes), and drops it for two periods during a search
       (exactly one restart)
   * - R28
     - The DAC drivers' replica has a PMOS mirror with 74 mV of Vds - Vdsat at ss_hot, guarded by no
       row.
     - minor
     - The replica's devices join the headroom figure. The mirror went from W = 16 to 32 um after
       it read 43 mV at ff, 105 C, 1.62 V, and to 64 um after it read 52 mV at ss, 105 C, 1.62 V
       with low resistors. It now reads 155 and 80 mV at those crossings.
     - the rows headroom and headroom_hot_low
   * - R31
     - A pull-down on the Q transconductor's gate behind the 20 kohm feed resistor draws about 35 uA
       from the shared reference, and the I mixer falls from 0.79 to 0.13 mA of tail current.
     - serious
     - The enable opens the feed from the shared node before it pulls the gate down (the IF
       amplifier's tails likewise), and the disabled mixer's reference diode stays on the node.
     - ``make match``: with the Q channel off, the I mixer's current moves by less than 1e-5 % at
       tt and ss_cold, and the supply current of the two channels falls from 7.57 to 3.87 mA at tt
   * - R32
     - Every whole-circuit bench starts from an operating point with RST_N low, so a fixed reset
       value of q_on sets the Q channel's state there. Reset to 0 with IQ_EN high, the Q channel
       would wake two CLK edges after release, and its DAC reference and driver supply would still be
       charging (about 320 ns at ss_cold from 13.9 uA) while the search decides its first bits.
       Reset to 1, no bench could start from a settled I-only state.
     - serious
     - q_on follows the IQ_EN pin while RST_N is low, and takes the synchronised pin from the third
       CLK edge after release, so an operating point holds the pin's mode and the release changes
       nothing. A synchronised change of IQ_EN moves q_on, clears CAL_DONE, stops a running search
       and returns a channel that is now off to mid-scale, all at one CLK edge.
     - the search's testbench, which holds IQ_EN low and high through a reset (q_on equal to the
       pin in reset, also when the pin moves and comes back 4 ns before release, and unchanged at
       release and for eight edges after it), changes IQ_EN between the third and fourth edges
       after release, and changes it before, during and after searches in both directions; the
       bench around the model, with the same sequences on two channels and the planted fault
       sar_q_on_reset_low (q_on held low in reset); the reset test on two copies of the search
       with IQ_EN held low and high
