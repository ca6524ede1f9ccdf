Second review of the plan: cases and answers
=============================================

The cases came from reading the plan and the specification; none had been simulated. Each that held
for the plan is entered here in short, with the project's answer and the row or bench that keeps it
answered. Figures name the run that gave them.

1. One ToT count decides each bit
---------------------------------

*Case.* At about 20 e/ns of fall at the threshold and 100 e rms of noise, one count carries about
5 ns rms (14% of 35 ns): a noise-free bench passes, real pixels trim to wrong codes.

*Answer: fixed.* ``rtl/trim_search.sv`` sums ``N_SUM`` injections for each decision and for the
final window check (a parameter; 1 in the transistor bench, whose transient has no noise). The
search's own bench ``rtl/tb/tb_trim_search.sv`` (signoff bench ``logic``) drives it with a
behavioural pixel with 5 ns rms Gaussian ToT noise: with 64 injections a decision no search ended
more than one LSB from the noise-free code (row ``logic_noise64``, limit 10%); with one injection,
50% did (``logic_noise1``, printed), on the 500 MHz clock (one count 2 ns) that the search's flow
closes. Run: the whole run named in the README's results (bench ``logic``).

2. The ToT model omits clipping and is checked at 1600 e only
-------------------------------------------------------------

*Case.* At 8000 e ``amp`` clips, charge stays on the input, the base current falls and the servo's
surplus returns it faster than I_net alone: the model's ToT there is wrong, and a 1600 e comparison
does not show it.

*Answer: built, and not yet within its bounds.* ``model/arutrim_tot.va`` (OpenVAF) carries the
``amp`` ceiling and the base-current change ``ib0 (exp(V_in/U_T) - 1)`` beside the mirror's
discharge, the gate node and the servo's path; its ``model`` bench fits them at each corner from
block runs of the core as the channel has it (csa, fb and trimdac, extracted; a DC sweep of ``in``
for the ceiling and the base current; the mirror and the servo told apart by the currents of the
bench's own sources) and compares the model with the transistors at 1000, 1600, 3200 and 8000 e at
codes 0, 8 and 15, every error printed, the worst in its own row ``model_tot_range`` (at most 15 %,
1.5 x the locked 1600 e bound). Against the extracted core the 1600 e, code 8 error is 2.3 to 7.1 %
at the five corners (row ``model_tot`` met) and the worst is 16.2 to 23.9 % over them: 1000 e at
code 0 (slow 23.9 %, tt 20.7 %, fast_cold 19.0 %, slow_hot 16.2 %), 8000 e at code 15 (fast,
17.6 %); at 8000 e the transistors return 15 to
20 nA more into ``in`` than the fitted mirror and servo give (the CSA's large-signal return near its
ceiling, which no block run fits yet; a diagnostic run of the model's author, on the core before the
level shift's change, doc/failures.md). ``model_tot_range`` is pending with its figures (the whole
run named in the README).

3. ``hit`` can break into several pulses on the slow falling edge
-----------------------------------------------------------------

*Case.* Near the falling threshold the signal moves about as fast as its noise; with no hysteresis
``hit`` falls, rises and falls again, and a user's TDC records a short ToT and a false ToA.

*Answer: fixed in the circuit, and shown on a noisy edge.* ``disc`` lowers only its falling
threshold, by 8.2 mV at tt (7.0 and 8.6 mV at slow and fast; the disc's block decks, restated in its
header), about 2.4 to 3.2 times the sigma_V at ``din``; the rising threshold stays at ``vth``. The
typical ToT and the trim window use this falling threshold, as the model will. The pulse bench counts
``hit``'s rising edges per hit (row ``hit_single``, at most 1). The command bench ``noisyhit``
(``arutrim/noisyhit.py``) sizes a seeded Gaussian current at ``in`` (ngspice's trrandom, a new value
every 1 ns, seeded by the run) from the run's own .noise: through the channel's .ac transfer it gives
``din`` the sigma_V of .noise. It then drives 20 hits of 1600 e and counts ``hit``'s rising edges in
each hit's window and before the first hit (rows ``noisy_hit_single``, ``noisy_hit_missed``,
``noisy_hit_false``, at tt and slow_hot, the corner with the most noise). The README's results name
the run; the din noise it shows over the 300 ns before the first hit is printed beside sigma_V
(``din_noise_mv``: a short window misses the noise below a few MHz).

4. The start-up check does not cover the .noise operating point
---------------------------------------------------------------

*Case.* A bias with a start-up that acts only on a ramp also has a zero-current DC solution; .noise
solves its own operating point and may land there, giving near-zero estimated jitter and ENC at one corner,
while the same bench's transient (ramped) passes the iref and HBT current check.

*Answer: fixed, twice.* The bias start-up acts in DC (it injects into the core while a copy of the
core current is missing), so .op finds no zero-current state. The servo bench, which ramps vdd from a
zero state for its start-up row, also solves the operating point that .ac and .noise use and compares
its ``iref``, HBT current and ``amp`` level with the ramp's settled state; the post fails the run
beyond 5% (row ``noise_op``, figure ``servo.op_dev_pct``, codes 0 and 15 at every corner). The noise
bench itself now starts from that operating point rather than from its own supply ramp (review R22).

Corrections after the review of the signed-off channel
------------------------------------------------------

- The trim ran out at crossings of transistors against passives. iref is now a PTAT current less
  V_BE over rhigh, and the trim bench runs four crossings (rows ``tot_trimmed_crossings``,
  ``trim_code_crossings``).
- The supply row now holds at tt, slow, fast and two crossings (``supply_crossings``): the 1 uA
  lines hold over the resistor corners, and the bleed is a degenerated PMOS source.
- A trim code is valid at the supply and temperature of its search (datasheet), and the search's
  slack is read with the specification's 5 % derate.
