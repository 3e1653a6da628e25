Design review
=============

Before design work the plan went through a design review that worked concrete
cases through it by reading and hand calculation, with no simulation. A second
reading added two cases (Q1 and Q2). After the first whole circuit was built, a
review of its netlists, benches and CI logs added S1 to S5. After the first release
signed off, a review of its netlists, benches, layout script, model and CI logs added
T1 to T8. A review of the plan for the second version added V1 to V5, and a review of
the signed view W1 to W4; their fixes are the second version. A review of the second
version added X1 to X8, and a review of the plan for the third version, which ran
scratch copies of CI's decks with a transimpedance stage, added Y1 to Y6; their fixes
are the third version, whose figures come from CI's ``signoff run signoff/lna.toml`` on
the extracted core unless a row says otherwise. Each finding is listed with its fix as built
and the bench, test or later part that covers it. Where a fix differs from the
plan, the reason is given.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With only a Q 10 coil on rfd the core gain reaches about 45 dB, so each
       tone drives the output gate at volts.
     - serious
     - rfd carries Ld (1.2 nH) with an rppd shunt and a 3.3 pF cap_cmim in
       lna_out, for about 13 to 15 dB from rfin to rfd.
     - ac bench prints gain_rfd_db with gain_db at codes 0, 16 and 31.
   * - R2
     - The output stage's noise does not fit behind 12 dB of core gain.
     - serious
     - The output stage is undegenerated, and its device is wide and runs at
       low current density, which raises gm at a fixed current.
     - noise bench prints NF at codes 0, 16 and 31 and the share of F-1 of M1,
       M2, Lg, Ls, Ld and Rg.
   * - R3
     - The output stage cannot meet its noise and IIP3 shares together, and the
       trim cannot absorb a large in-phase IM3 from it.
     - serious
     - The output device is biased from its own replica, fed by a DAC branch that
       follows the trim code. It runs below its own Gm3 null, so its expansive g3
       offsets the compression that its drain swing adds. Its null density is
       recorded by benches/out_g3.sp.
     - twotone bench (trim and IIP3 at every corner), and the agreement bench,
       which prints the model's IIP3 of each device alone at codes 0, 31 and the
       trimmed code.
   * - R4
     - Trimming at the corner's supply hides the null shift from M1's lower V_DS.
     - serious
     - The three trim two-tones run at the corner's process with 1.2 V and 27 C,
       and the measurement runs at the row's supply with the code held.
     - twotone bench prints trim_code, trim_vdd, trim_temp, measure_vdd and
       measure_temp.
   * - R5
     - Fixed K units switched by a trim bit give no replica current at code 0.
     - serious if built so
     - The K units are switched by pd alone.
     - startup bench prints M1's current at codes 0, 16 and 31 against
       N*I_u*(K + code).
   * - R6
     - Rg and Lg noise were understated.
     - minor
     - Rg is 20 kOhm (S2). Lg is 9.4 nH, sized together with the 5 pF Cdc and
       centred on the merged view (T1).
     - noise bench prints f_rg and f_lg.
   * - R7
     - Start-up through Rf charges Cdc, Cex and Cgs too, and misses 10 us at
       ss_hot.
     - serious
     - Rf*(Cf + Cdc + Cex + Cgs) is about 20 kOhm * 10.5 pF = 0.21 us.
     - startup row at every corner.
   * - R8
     - A planted slip that only rescales the bias current is trimmed away.
     - serious
     - The fault wires the switches of the fixed DAC units (K and the output
       floor) to pdb. With only the K units off, the trim clipped at code 31 and
       the model's IIP3 stayed at -4.60 dBm, so the fault takes both banks, which
       gives -7.53 and -10.21 dBm (doc/model.md).
     - [[fault]] fixed_units_off, now on row trim_found (see T7).
   * - R9
     - A trim that returns only a code cannot show a 9/4 factor or a sign flip.
     - serious
     - lna/trim.py returns the signed G3 at each code, the parabola and its
       slope, and raises a sign error when G3 rises with code.
     - tests/test_trim.py, and five planted trim slips run as faults.
   * - R10
     - The combinational control logic has no timed path.
     - serious
     - The flow's SDC carries a virtual clock with input and output delays on
       every port, and the flow command fails when no path is constrained.
     - rows flow_setup and flow_hold, and tests/test_flow_figures.py, whose
       unconstrained report must fail.
   * - R11
     - The trim range missed the fast corner with mismatch.
     - serious
     - The input branch now has K = 64 units of 3.9 uA, and the model trim on the
       drawn core lands at codes 7, 18 and 24 at ss_hot, tt and ff_cold. Over 20
       mismatch samples at each process no code clipped (doc/bias.md).
     - twotone bench prints the code at each corner. The trim bench's samples give
       the model's spread at tt, and `make trim-spread` records the model's trim
       over 20 samples at each of tt, ss and ff on the extracted core. On the
       second version the trim clips there (V3).
   * - R12
     - Fourteen fine two-tones do not fit CI on two cores.
     - serious
     - The model gives the three IM3 values in one ngspice session a sample, and
       only the measurement at the trimmed code runs a transistor two-tone, with
       a 2 ps step.
     - .ci/run prints its duration.
   * - Q1
     - With a fixed output-stage bias, the output device misses its third-order
       null at ss and ff and the trim cannot correct it.
     - serious
     - The output replica current comes from the DAC and follows the trim code,
       so the output device moves with the trimmed input bias. The case held for
       the plan: a scratch copy with the output branch fixed at the tt code ran
       the twotone bench, and the trim found no zero and clipped to code 0 at
       ss_hot and to code 31 at ff_cold (IIP3 -1.08 and -2.36 dBm). With the
       tracking branch the trim lands at codes 3 and 18 (IIP3 +0.24 and
       -0.72 dBm, schematic).
     - startup bench prints out_tracking_ratio, held by the project's row
       out_tracking, and row iip3 at ss_hot and ff_cold.
   * - Q2
     - Gain referred to the pin voltage hides up to 4.4 dB of gain lost to a poor
       input match.
     - serious
     - Gain is 20*log10(abs(2*v(rfout)/Vs)), with Vs the EMF behind 50 Ohm, in
       the ac and function benches. The case was not simulated with the old
       definition, because both benches were written with the EMF from the start.
     - rows gain, function_typ and function.
   * - S1
     - At the trimmed code the in-phase G3 is zero and a quadrature G3 sets the
       IIP3 (0.27 A/V^3 on the lower product, 0.13 on the upper, at tt). A model
       with no quadrature passes the rows at codes 0 and 31 and is unbounded where
       the trim lands.
     - serious
     - The twotone bench prints the in-phase and quadrature G3 of both products,
       each on its own fundamental's phase, at the fit codes and at the trimmed
       code. The model carries the quadrature through the 2f and Δf
       terminations of all three devices from .ac, and the agreement bench
       compares model and transistors on both products at the trimmed code.
     - project row model_trimmed_code (1.83 dB at tt), the agreement bench's G3
       table, and tests/test_model.py.
   * - S2
     - NF at ss_hot and code 0 is 5.01 dB, because the output branch tracks the
       code at 1.9:1, the rfd shunt and the output stage hold about half of F-1,
       and M1 runs 11 to 16% under N*I_rep at 1.08 V.
     - serious
     - The output branch has a floor of 34 steps and one step a code (1.77:1),
       the rfd shunt is 406 Ohm, Rg is 20 kOhm, K is 64, the output device is
       120 um, and the replica sits under a cascode copy whose drain feeds its
       gate, so M1 follows N*I_rep within 3% at ss_hot. The attempts are in
       doc/failures.md.
     - row nf at every corner, row out_tracking, the noise bench's share of
       every source, and row missing_noise on the sources that it lacks.
   * - S3
     - The trim range below the slow null is narrower than the mismatch spread,
       so about 60% of 20-sample runs at ss would clip.
     - moderate
     - The replica has two fingers (N = 8), the output replica six. The output
       branch, not M1, places the null (5% more output current moves it by 2.2
       to 2.8 codes, 5% more M1 current by at most 0.3), so its floor sets the
       range and K was raised for noise instead of lowered. The fit codes are
       2, 15 and 28.
     - make trim-spread, recorded in doc/trim_spread.md.
   * - S4
     - The function bench's power-down figure reads +3.7 dB with en low, because
       the output drain's turn-off step passes through the output block.
     - minor
     - The bench takes the 2.45 GHz Fourier component of rfout over 98 periods,
       starting 200 ns after en falls (over ten times the 15 ns of the output
       block into the mixer load).
     - function bench, off_isolation_db, held by the project's row power_down.
   * - S5
     - Checked with no fault: the smallest mu lies at 0.1 GHz, and the DAC's
       mirror cascode has 0.14 V of headroom at ss_hot.
     - none
     - none
     - stability row at every corner, and make crossings (slow and cold),
       recorded in doc/crossings.md.
   * - T1
     - Magic's netlist gives every finger of M1, M2 and the replica its own
       ng = 1 instance, and the RF model counts its 40 Ohm gate offset and its
       bulk and well resistances once per instance. The signed view therefore
       had too little gate resistance and read NF 2.47 / 3.30 / 1.96 dB at tt /
       ss_hot / ff_cold, against 2.64 / 3.41 / 2.15 dB with the fingers merged,
       and S11 at ff_cold moved from -11.4 to -8.9 dB.
     - blocks a release
     - layout/merge_fingers.py merges the fingers of each drawn PCell into one
       instance (ng, w and junction areas summed), grouped by position in the
       GDS with each group's count checked, and signoff/lna.toml simulates its
       output through the ``extracted`` key. M1 and M2 have gate bars contacted
       at both ends, M1 is drawn as four PCells of four fingers, and Lg is
       9.4 nH to centre the match on the merged view.
     - rows gain, nf and s11 at every corner on the merged netlist (NF 2.75 /
       3.81 / 2.13 dB, S11 -20.1 / -13.3 / -14.1 dB), and
       tests/test_merge_fingers.py, in which a wrong grouping fails.
   * - T2
     - The output device ran without the RF model (rfmode = 0), so it lacked
       its substrate network and most of its gate-resistance noise. With
       rfmode = 1 NF at ss_hot rose from 3.30 to 3.72 dB.
     - blocks a release
     - Every device on the RF path, the output device and both replicas
       included, has rfmode = 1. The output device is four PCells of 15 fingers
       (Xmo0 to Xmo3), because one PCell of 60 put its 40 Ohm gate offset on rfd
       (doc/failures.md, "Noise figure on the drawn PCells").
     - row nf at every corner, and row missing_noise, which counts an RF
       transistor without gate and bulk resistance noise.
   * - T3
     - The RF nets between the blocks carried no wire load. 34 fF on each of
       rfc, rfg, rfs, rfd and vb alone cost 0.5 dB of gain and 0.16 dB of NF at
       ss_hot and moved S11 by 5 dB, and the output drain had none.
     - costs margin
     - Every net between blocks carries a wire load from the floorplan
       (doc/floorplan.md) at 0.17 fF/um, in ip/lna.spice and ip/lna_out.spice,
       and M1's source lead has a 0.07 nH wire inductance (Xlws).
     - every row, with the loads in ip/lna.spice and ip/lna_out.spice.
   * - T4
     - Row noise_unassigned could not fail. ngspice's total noise is the sum of
       the sources it lists, so the unassigned part read about 1e-11 whatever
       the device models left out, as it did with the output device's RF noise
       missing.
     - serious
     - Row missing_noise replaces it. lna/noise.py reads ngspice's expanded
       listing of the simulated netlist and counts every RF transistor without
       non-zero gate, bulk and well resistance noise and every resistor of the
       macro without thermal noise.
     - row missing_noise (0 at every corner), and tests/test_noise.py, where a
       source left out or a device that prints nothing is counted.
   * - T5
     - The trim does not place M1 on its sweet spot, because the output stage
       places the null and sets the trimmed IIP3. 5% more output current moves
       the null by 2.2 to 2.8 codes, 5% more M1 current by at most 0.3. At tt
       the model puts M1 alone at +5.88 dBm, the cascode alone at -1.43 dBm
       and the output device alone at -0.78 dBm (trim bench of make
       datasheet-rows, extracted core).
     - serious
     - The second version replaced the output device with a complementary pair
       whose even-order products cancel, biased from replicas apart from the
       code, and widened the DAC for M1's null (V1 to V3). The pair still
       places the null: 5% more pair current moves the trim's zero by -11.9
       codes and 5% more M1 current by -3.1 at tt, and holding the pair linear
       raises the model's IIP3 by 8.7 dB at the trimmed code. Three recorded
       attempts on the pair and seven stage variants found no common-source
       stage of this noise and power that does not (Design failures, "Output
       stage off the trim").
     - project rows output_cost and null_follows_m1 (pending, with their
       best figures), row iip3_stretch (-1.10 dBm at tt, missed), and the
       trim bench's IIP3 of each device alone and held linear.
   * - T6
     - Some statements in the documents did not match the runs: the share of
       the noise difference owed to the finger split, the datasheet's model
       target marked as not run, the README's input DAC step, the centroid of
       the DAC arrays, and the ff code spread taken from schematic transistor
       trims.
     - minor
     - Each statement was regenerated and names its run. The finger split
       accounts for all of the old difference (doc/layout.md). The input DAC
       step is 3.9 uA over 3.9 uA x (64 + code), 1.56% at code 0 and 1.05% at
       code 31. The weights of one finger size share a centroid. The model trim
       on the drawn core leaves 3.3 sigma above the ff spread (doc/bias.md).
     - no automatic check; each figure names the run that made it.
   * - T7
     - CI took 1840 s on 8 cores, and the model fault took 839 s of it, because
       row iip3_mismatch reran its 20 samples.
     - moderate
     - The fault fixed_units_off aims at row trim_found, which the trim bench
       prints for the nominal sample at tt. The faulted copy reads trim_found 1,
       because its G3 rises through zero at code 0.98, in one run of about
       2 minutes.
     - [[fault]] fixed_units_off on row trim_found, and CI's printed duration.
   * - T8
     - Checked with no fault: the model held against transistor two-tones where
       its rows judge it, and the IM3 slopes from -40 to -30 dBm a tone were
       2.97 and 2.94 at tt and code 19.
     - none
     - The datasheet gives IIP3 against input power from -40 to -20 dBm a tone
       with the IM3 slope between points, and the input 1 dB compression point,
       at every corner at its own trim code. On the second version the worse
       product gives -0.40 / -1.10 dBm at -40 / -30 dBm at tt (code 21), and the
       compression points are -17.7, -12.5 and -23.0 dBm at tt, ss_hot and
       ff_cold, the tt and ff_cold points coarse because the one-tone sweep has
       three powers (Design failures, "Compression sweep of three powers";
       ``make datasheet``, extracted core).
     - benches twotone_power and compression in benches/datasheet.toml (make
       datasheet-compression), and tests/test_datasheet_tones.py.
   * - V1
     - A resistive feedback from the drains to the gates cannot hold the pair's
       current, which VDD - Vtn - abs(Vtp) then sets: 0.28 mA at ss and -40 C,
       7.3 mA at ff_cold.
     - serious
     - Each device of the pair is biased from its own replica, one tenth of its
       width: Xmrn takes 91 uA from vbn, a PMOS source of the DAC, and Xmrp
       gives 91 uA into vbp, an NMOS sink, both from iref and apart from the
       code. The pair carries 0.941, 0.883 and 0.996 mA at tt,
       ss_hot and ff_cold, the same at every code within 0.01%, with a stage
       gain of 4.65, 4.30 and 5.00 dB (CI's ``signoff run signoff/lna.toml``, extracted core).
     - the out_stage bench (pair_ma, stage_gain_db) at every corner, the
       startup bench's pair current at codes 0, 16 and 31, rows gain, power,
       gain_budget and power_budget, and ``make crossings`` (extracted core),
       where the pair carries 0.847 to 0.996 mA in the macro over the corners
       and crossings, lowest at ss and -40 C (90.0% of tt), with a stage gain of
       3.08 to 6.23 dB.
   * - V2
     - At a gain of 4 into its mostly capacitive load the pair puts 91 Ohm and
       0.83 pF on rfd, and its own IIP3 at rfd caps the macro.
     - serious
     - The drain load Xrd (about 140 Ohm, DC-blocked) holds the stage's gain at
       1.7. The pair alone still puts 489 Ohm and 458 fF on rfd at
       tt, against the plan's 1 kOhm: Miller feedback into its lagging drain and
       the RF model's gate resistance. A shunt above 1 kOhm needed a stage gain
       below about 1 in three recorded attempts (Design failures, "Pair's
       shunt on rfd"). The model puts A_rfd at 15.3 dB at the trimmed code and
       the stage's own IIP3 at rfd at +14.0 dBm (-1.3 dBm referred to the
       input), trim bench at tt in CI's ``signoff run signoff/lna.toml``, extracted core.
     - project row output_cost and the trim bench's a_rfd_db, stage_gain_db and
       iip3_stage_rfd_dbm. Row rfd_shunt belonged to the open-loop stage and went
       with it in the third version, where a transimpedance stage loads rfd by
       design, and rows nf_budget and iip3_budget hold what it protected.
   * - V3
     - Once the output stage stops placing the null, the DAC misses M1's null,
       and the trim lacks authority over the model's error.
     - serious
     - The input branch is K = 36 units of 6.5 uA, a span of 67/36 = 1.86:1,
       and the fit codes are 1, 15 and 29, which bracket M1's null at ss, tt and
       ff with 3 sigma of the replica's mismatch (Bias currents, "M1's null and the trim range"). The pair,
       though, still places the whole circuit's null, so the model's trim
       clips to code 0 at ss_hot and to code 31 at ff_cold and lands on code
       21 at tt (CI's ``signoff run signoff/lna.toml``, extracted core; Design failures, "Trim clips at ss_hot and
       ff_cold"). The model's in-phase G3 swings by only 2.36 times its largest error at the
       fit codes at tt. The error is the transistors' fifth-order response at
       -30 dBm: at -40 dBm the model's third-order error is within
       0.013 A/V^3 (Design failures, "Trim authority at -30 dBm").
     - row trim_found, project rows trim_inside and trim_authority (both
       pending), and ``make trim-spread SAMPLES=20 PROCESSES='tt ss ff'`` (model,
       extracted core): over 20 samples at each process 1 clips at tt, 16 at ss
       and 15 at ff, and 3 more at ff find no falling zero, so the aim of no
       clipped sample is missed (Bias currents, Mismatch).
   * - V4
     - The IIP3 budgets rested on a split between devices that nothing had
       checked.
     - serious
     - The model gives the IIP3 to rfd as well as to rfout, and the transistor
       two-tone writes v(rfd). At tt the model is within 0.49 dB of the
       transistors at rfd and 1.12 dB at rfout at the trimmed code (CI's ``signoff run signoff/lna.toml``, extracted core).
     - project row model_rfd, and row model_trimmed_code.
   * - V5
     - NF at ss_hot and code 0 failed the 4.5 dB limit on the plan as written
       (about 4.8 dB).
     - serious
     - The noise bench prints every block's share at ss_hot and code 0 with
       the wider DAC span and the pair's loading in place. The rfd shunt was raised to about
       500 Ohm (Design failures, "IIP3 budget of 0 dBm with the pair"). NF at
       ss_hot and code 0 is 3.99 dB on the drawn core, within the 4.2 dB
       budget, and 2.75 dB at tt (CI's ``signoff run signoff/lna.toml``, extracted core).
     - rows nf and nf_budget at every corner, nf_budget_typ at tt, and the
       noise bench's share of every source.
   * - W1
     - The model sat at the edge of its agreement where the trim lands: 1.7 to
       2.0 dB low on 2f1-f2, its quadrature twice the transistors' and its
       in-phase null about 3 codes high.
     - serious
     - Compared at rfd and device by device, the difference was the output
       device's: its gate sits behind the 2 pF coupling capacitor, so its gate
       charge forms a nonlinear capacitive divider, and the kit's RF model puts
       the channel behind a gate resistance and a substrate network. The model
       now carries every signal gate's charge and drives the expansions at the
       RF model's internal gate and bulk nodes (Volterra model, "Model against
       transistors at the trimmed code"). On the pair at tt it is within
       0.20 and 0.26 dB at codes 0 and 31, 1.12 dB at the trimmed code
       and 0.49 dB at rfd (CI's ``signoff run signoff/lna.toml``, extracted core).
     - rows model_code0, model_code31 and model_trimmed_code, project row
       model_rfd, and ``make model-check``, off the sign-off: at the model's
       trimmed code on samples 1 and 2 of the sign-off draw and of a second draw
       (seed 7), and on the nominal sample at -40 and 85 C with the 27 C code
       held, the model is within 0.18 to 1.86 dB of the transistors at rfout on
       both products and within 1.88 dB at rfd (Volterra model, "Model check on
       mismatch samples and held temperatures", extracted core).
   * - W2
     - One power overstated the IIP3 near the null by 0.6 to 1.3 dB.
     - serious
     - At the trimmed code the twotone bench measures at -40 and -30 dBm a tone
       and prints iip3_m40_dbm, iip3_m30_dbm and im3_slope. iip3_dbm, which the
       rows judge, is the worse of the two. The trim's three IM3 values stay at
       -30 dBm. On the pair at tt and code 21 the products at -40 dBm stand
       58 and 60 dB above the transient's floor of a one-tone run at rfout and
       32 and 46 dB at rfd (Volterra model, "Two input powers").
     - rows iip3_typ, iip3, iip3_stretch and iip3_budget on the worse power,
       and ``make datasheet`` (extracted core): IIP3 against input power from
       -40 to -20 dBm a tone at every corner at its own trim code. From -40 to
       -35 dBm the IM3 slopes are 2.95 to 3.12, and from -30 to -25 dBm they
       rise to 3.4 to 5.2 (doc/datasheet.md, Linearity against input power).
   * - W3
     - The first release's output stage spent 3.1 mA for a gain of about 1 and
       held 0.58 of F - 1 at ss_hot and code 0.
     - serious
     - The pair spends 0.941 mA for a gain of 1.7, and power at code 31 is
       5.90 mW at tt. At ss_hot and code 0 the stage holds 0.65 of F - 1 =
       1.51 (CI's ``signoff run signoff/lna.toml``, extracted core).
     - rows nf, nf_budget, power and power_budget, and the noise bench's share
       of every source.
   * - W4
     - The model's ngspice session and deck assembly lived in a bench that two
       other benches imported.
     - minor
     - The session, the model's deck and netlist variants, and the transistor
       two-tone decks are in lna/ (session.py, sample.py, decks.py,
       transistor.py), and benches/model_trim.py, twotone.py and agreement.py
       are thin commands on lna/. The trim bench at tt (``signoff sim
       signoff/lna.toml trim --corner tt --samples 0``, extracted core) printed
       the same 30 figures to the last digit on the commit before the move
       (9776c44) and on the move (9ebf127). The datasheet's two-tone bench
       script was merged into its tone bench (datasheet_tones.py), and the model
       check and the trim spread read bench figures through one reader in
       records.py. The datasheet and record scripts still share helpers in
       benches/ (records.py, datasheet_table.py).
     - reading the tree.
   * - X1
     - The trim nulled the in-phase G3, and quadrature IM3 on rfd, which no code
       moves, set the IIP3: at tt and code 21, 0.012 + 0.146j A/V³ on 2f1-f2 and
       0.020 + 0.315j on 2f2-f1 at -40 dBm a tone, with A_rfd = 15.3 dB into
       three nonlinear loads.
     - serious
     - lna_out is a transimpedance stage: a complementary pair with Rfb (about
       500 Ohm behind 2 pF) from its output back to rfd. A_rfd is 5.90 dB and the
       stage's gain 11.28 dB at tt, worst code, against 13.41 and 4.65 dB before.
       At the trimmed code 14 the transistor two-tone gives +9.41 dBm, the worse
       of -40 and -30 dBm a tone, with G3 of -0.011 + 0.028j and -0.021 - 0.002j
       A/V³ on the two products at -30 dBm (twotone bench of CI's ``signoff run
       signoff/lna.toml`` on commit 00b0f44, extracted core).
     - rows iip3, iip3_stretch and iip3_budget, and the twotone bench's in-phase
       and quadrature G3 of both products at the trimmed code, at each power.
   * - X2
     - The trim clipped at ss and ff, because the pair placed the whole circuit's
       null: 5% more pair current moved it 11.9 codes, 5% more M1 current 3.1
       codes. 16 of 20 samples clipped at ss, 15 at ff and 3 more gave no code.
     - serious
     - The transimpedance stage (X1), the output's own DC path (X4) and the DAC's
       fixed part re-centred at K = 28 (Y4). 5% more M1 current moves the zero
       by -2.30 codes and 5% more stage current by -0.14 codes (null_follows_m1
       16.0), and the trim lands on codes 8, 14 and 14 at ss_hot, tt and ff_cold
       (trim bench, same run).
     - rows trim_inside and null_follows_m1, and ``make trim-spread SAMPLES=20
       PROCESSES='tt ss ff'`` (doc/trim_spread.md): no sample clipped or failed
       at any process, codes 4 to 16 over the 60 samples.
   * - X3
     - A well-formed sweep whose G3 had one sign at all three fit codes got a sign
       error from lna/trim.py where the part needs code 31.
     - serious
     - Where the three G3 values share one sign, the trim returns the end toward
       the zero, 31 for expansion and 0 for compression, flagged as clipped, with
       the zero and slope of the straight line through the outer fit codes. A
       sweep that rises through zero is still a sign error, and garbled input
       still fails.
     - pytest cases in tests/test_trim.py for each outcome (all positive gives
       31, all negative gives 0, a rising crossing is a sign error, a zero at a
       fit code is a crossing, and the same through the command line), and the
       trim spread's count of failed samples. The planted sign-flip fault is
       caught by a sweep that crosses zero.
   * - X4
     - The pair's joined drain had no DC path but the two devices, so its voltage
       sat wherever two separately mirrored currents agreed (0.58, 0.66 and
       0.74 V over the corners).
     - serious
     - The NMOS replica sets the current, and the PMOS gate follows the output
       through 50 kOhm at DC, a slow loop that holds the output at vdd less the
       PMOS's V_SG: 0.687, 0.539 and 0.830 V at tt, ss_hot and ff_cold (startup
       bench, same run). The PMOS replica and the DAC's vbp branch are gone.
     - row dc_loop_margin (91.3, 91.9 and 90.8 degrees, dc_loop bench, same run),
       the startup bench's output voltage at every code, and ``make crossings``,
       where the loop's margin is 91.1 to 92.0 degrees.
   * - X5
     - The gain ran 14.7 to 20.5 dB against a 10 dB row, with 3.6 mW of the
       power budget unused, while the output stage held 0.653 of F - 1 at
       ss_hot and code 0.
     - serious
     - Rfb was taken from the noise figure at ss_hot and code 0, which is now
       3.38 dB with the stage holding 0.316 of F - 1 = 1.178. The gain is 16.03
       to 18.09 dB at the worst code. Spending the unused power on 3.3 mA in the
       stage lowered the gain and raised the noise figure at ss_hot to 3.46 dB
       in a scratch copy, so it is not spent (Design failures, "Output stage
       cost at ss_hot"), and the macro draws 7.01 mW at code 31 at tt.
     - rows nf_budget, gain_budget and power_budget, and the ac bench's gain to
       rfd and to rfout at every corner.
   * - X6
     - CI took 1747 s, inside its 30-minute limit by 53 s.
     - minor
     - Each source's transfer impedances come from one .ac sweep that holds every
       mixing product, and the carried copies share one capacitance grid, which
       halves a model evaluation's time and prints the same figures to the last
       digit. CI took 1254 s on 8 cores on commit 00b0f44.
     - CI's duration, printed by .ci/run.
   * - X7
     - The datasheet gave the untrimmed IIP3 only as "code 21" columns.
     - minor
     - The datasheet's generator names the held-code columns as the untrimmed
       IIP3, with the typical corner's trim code held as a part that skipped the
       trim would. The datasheet itself has not been run on the third version
       and says so.
     - reading the generator (benches/datasheet.py) and the datasheet.
   * - X8
     - The README's first command, ``make``, exited 2 on a fresh clone when a
       pending row was missed, before printing the table.
     - serious
     - ``make`` prints the table and beneath it signoff's own lines for any
       missed row, and ends with exit 0 once the benches have run. It fails when
       a bench gave no value, when no table was written, or when signoff ended
       with a status other than 0 or 1. The judgement stays with ``make check``.
     - ``make`` on a fresh clone of commit 00b0f44 with an empty HOME.
   * - Y1
     - An open-loop gain of 4 to 6 cannot be reached, because the pair's output
       admittance is about as large as Rfb's.
     - serious
     - The stage is budgeted from its measured figures. Alone it has 48.8 mS of
       gm against 5.37 + 7.13j mS of output admittance at tt, an open-loop gain
       of 4.03 and a loop gain of 1.13 (0.78 to 1.50 over the corners). No shunt
       coil is taken, because the budgets are met without it.
     - the out_stage bench (``make out-stage``), which prints the stage's current,
       output voltage, gm, output admittance, open-loop gain and loop gain at
       each corner, and ``make crossings``.
   * - Y2
     - The plan's noise formula for Rfb dropped a factor of 4, and with a loop
       gain near 1 the part injected at the output is hardly suppressed.
     - serious
     - Rfb is about 500 Ohm, chosen from the noise figure at ss_hot and code 0,
       which is 3.38 dB, and 2.56 dB at tt (noise bench, same run). Ld went from
       1.2 to 1.8 nH, whose larger parallel loss resistance took 0.19 dB off the
       noise figure at tt (Design failures, "Noise figure at tt with the
       re-centred DAC").
     - rows nf, nf_budget and nf_budget_typ.
   * - Y3
     - rfd's swing falls by the rise of the stage's rfd-to-rfout gain, not by the
       loop gain.
     - minor
     - The stage's gain rose from 4.65 to 11.28 dB at tt and A_rfd fell by 7.5 dB,
       and the IIP3 at tt rose from -1.10 to +9.41 dBm (ac and twotone benches,
       same run).
     - rows iip3_stretch, output_cost and null_follows_m1.
   * - Y4
     - The whole circuit's null does not return to M1's: with the new stage it
       lay 5 to 9 codes below M1's own, so samples at ss would clip.
     - serious
     - With K = 36 the model's trim put the zero at -0.38, 6.69 and 7.06 at ss,
       tt and ff. K = 28 moves it to 7.84, 13.68 and 13.81, and the trim spread
       leaves 5.1 sigma free to code 0 at ss and 10.9 sigma to code 31 at ff. The
       core was drawn again (26 devices, 106.2 x 356.6 um).
     - row trim_inside, the trim spread, and ``signoff run
       signoff/lna_core.toml`` (SIGNOFF PASS in the same CI).
   * - Y5
     - The slow loop that sets the output's DC voltage works below 0.1 GHz,
       where the stability row does not look.
     - minor
     - The dc_loop bench opens the loop between the output and its feed resistor
       in the whole macro with a series voltage injection and finds one
       crossing at 3.7 to 5.5 MHz with a phase margin of 90.8 to 91.9 degrees.
       The start-up row, which follows the supply current and so the stage's,
       gives 1.53 to 2.20 us, 1.08 V included.
     - rows dc_loop_margin, startup and power_down, and ``make crossings`` at
       slow and cold, fast and hot at 1.08 V and the passives crossings.
   * - Y6
     - The name Rf already belongs to the gate-bias filter resistor.
     - minor
     - The feedback resistor is Rfb (Xrfb in ip/lna_out.spice).
     - reading the netlists.
