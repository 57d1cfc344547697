# ALPCAP logic (rtl/)

Synthesisable SystemVerilog, one block a file; `rtl/alpcap_logic.sv` is the top. What was run on
it: `bash tests/rtl/run.sh` (Verilator `--lint-only -Wall`, the Icarus benches in tests/rtl/, the
planted bugs of the Icarus benches and of pllsim's logic bench), bench `reset` through
`signoff sim signoff/alpcap.toml reset --corner tt`, and bench `logic` (pllsim's logic bench on the
typed loop tests/cases/loop_typed.txt). No
synthesis or flow has been run yet (stage 4).

| file | block | clock |
|---|---|---|
| alpcap_logic.sv | top: resets, crossings, the blocks below, ACQ = lockdet's ACQ and the sequencer's ACQ_OK | both |
| seq.sv | sequencer: states, targets, the MASH's N, output registers | REF |
| bandsearch.sv | coarse code and band by DIV counts at VMID | REF |
| trim.sv | open-loop trims: Ip code (gain), pump-3 sink (TZ) and source (TS) codes; gainhold: the Ip code stepped with N after a change in the band (G8) | REF |
| finetrim.sv | fine trim into VZ from EARLY, in lock | REF |
| retrim.sv | pump 3's codes retrimmed in lock by probes of the fine code (C1, C4) | REF |
| lockdet.sv | ACQ and LOCK from the windows; F11, C2, C5; the fractional class from the MASH's predicted offset (lockdet_phase, DIV domain), G7 | REF, DIV |
| fcount.sv | REF side of the DIV counter: Gray sample on REF's fall, NDIV a cycle, count windows | REF (fall + rise) |
| divcnt.sv | Gray-coded count of DIV edges | DIV |
| mash111.sv | MASH 1-1-1, 18 bits, -3..+4, hold protocol | DIV |
| sync2.sv, rstsync.sv | bit synchroniser, reset synchroniser | either |
| alpcap_cosim.sv | d_cosim wrapper for the transistor decks (simulation only) | - |

Crossings: DIV to REF only through synchronisers (the edge count as Gray code, the MASH's HELD
through sync2); NINT/NFRAC reach the DIV domain only while the MASH is held: the sequencer writes
its N registers only while HELD (seen in REF) is high, and releases HOLD only after 3 DIV edges
have passed with the new N in place.

## Benches of the logic

| bench | what it checks | run by |
|---|---|---|
| tests/rtl/tb_mash111, tb_lockdet, tb_alpcap_cosim | the MASH, the lock detector, the d_cosim top | `make rtl-test` (tests/rtl/run.sh) |
| tests/rtl/tb_alpcap_logic | the whole logic around the behavioural plant: bring-up, changes, loss, failures, C1 | same |
| tests/rtl/tb_nrange | the target check (G6): bad N at START and in lock, M within 7..24, the last valid N's sequence against a reference MASH | same |
| tests/rtl/tb_reset | every output known through reset (bench `reset`) | same, and `make rtl-reset` |
| planted bugs | tests/rtl/planted.sh (Icarus: MASH edge, fine code's reset, target check) and tests/rtl/planted_pllsim.sh (pllsim: band search, trims), each a patch on a copy | same; `make logic-planted` |
| pllsim's logic bench | bench `logic` on the typed loop tests/cases/loop_typed.txt: 16 cases, each bring-up's codes exactly as the logic's rules give on that loop, M within 7..24 in every case, the fine trim's walk, bad N | `make model-logic`; `make logic-typed` outside signoff; LOGIC_CASES=KEYS selects case groups while designing |

## Ports

The agreed list, plus these (a control input of 0 selects the default in brackets):

| port | meaning |
|---|---|
| cal_skip, coarse_set, band_set, ip_set, ts_set, tz_set, fine_set | manual codes: with CAL_SKIP, PRE goes to LOAD with these codes, no search and no trims; the fine trim starts at FINE_SET |
| warm | with CAL_SKIP: START goes from OFF straight to CHANGE (MASH loaded) and TRACK, no bias wait, no PRE (analog already up and near lock; the transistor decks start so) |
| span [7:0] | half-span of a band around f(VMID), in 1/256 [26 = 10.2 %] |
| ramp_cnt [7:0] | L, the short ramp of the sink trim, REF cycles [16]; long ramps are 10 L |
| gain_target [15:0] | the gain trim's target in DIV counts at M = N over CNT_WIN: 113 at CNT_WIN = 2048 (Ip Rz KVCO / N = 13.75 MHz), scaled with CNT_WIN; the bandwidth rows are met at this value; 0 selects no default (the gain step fails) |
| relock_tmo [11:0] | TRACK without LOCK before a new search, in 16 REF cycles [256 = 4096 cycles, 16.4 us] |
| fine_lim (out) | the fine code is at 0 or 511 |
| retrim_off | 1 stops the retrim of pump 3's codes in lock [0: runs] |
| retrim_klo, retrim_khi [7:0] | probe sizes in fine steps for D = 0.07 and 0.13 Ip [23, 43: the plan's 20 ps narrow window, LSB = Ip/65536, T = 4 ns]; set with the model from the measured window and fine step |
| trim_lim (out) | the retrim's last correction reached a code's end stop |
| n_err [1:0] (out) | why the last target START or CHG offered was refused (G6): 0 taken, 1 NINT < 10, 2 NINT > 20, 3 NINT = 20 with NFRAC; cleared by the next valid target |

TMO_CNT = 0 selects 512. ACQ_CNT, LOCK_CNT, LOSS_CNT = 0 behave as 1.

## Sequence and states (STATE)

| # | state | what happens | leaves when |
|---|---|---|---|
| 0 | OFF | START low (from any state). Codes kept. | START high: target N checked and taken from NINT/NFRAC (below); to BIAS (to CHANGE with WARM and CAL_SKIP); to FAIL if it is invalid and no valid N was taken since reset |
| 1 | BIAS | bias on; 128 REF cycles (512 ns) | to PRE |
| 2 | PRE | VC = VZ = VMID; MASH held, loaded with M = NINT; 1024 cycles (4.1 us: Cz through the switches and VMID's source, doc/failures/rtl-preset-wait.md) and the MASH hand-shake | LOAD with CAL_SKIP; else BAND (fine code back to 256) |
| 3 | BAND | band search (below) | FAIL if no band reaches the target, else GAIN |
| 4 | GAIN | Ip code (below) | SINK, or FAIL at an end stop |
| 5 | SINK | TZ code (below) | SOURCE, or FAIL |
| 6 | SOURCE | TS code (below) | LOAD, or FAIL |
| 7 | LOAD | presets on 1024 cycles (VC, VZ back to VMID), pump 3 on, ACQ on; MASH loaded with the target N and released | TRACK when the MASH is released |
| 8 | TRACK | loop closed, lockdet runs | LOCKED with LOCK; after RELOCK_TMO x 16 cycles without LOCK: PRE (a new search, codes trimmed afresh), or FAIL on the 3rd time-out in a row |
| 9 | LOCKED | LOCK high; fine trim runs; pump 3's codes retrimmed (integer class) | TRACK when LOCK falls |
| 10 | CHANGE | a new N (CHG in TRACK/LOCKED): lockdet cleared (LOCK off, ACQ on, counts and hold-off cleared, C5); same-band test; MASH held, loaded, released | TRACK; PRE if the new target is outside the band's span (a new search) |
| 11 | FAIL | CAL_FAIL: parked in PRE (bias on, presets on, MASH held); the searched band stays on the pins | CHG with a valid target: PRE; START low: OFF |

CHG in BIAS takes the new target for the coming PRE; in PRE..LOAD it restarts at PRE with it.

**Targets (G6).** START and every CHG check the target on the pins: NINT 10..20, and 20 only with
NFRAC = 0, so that the MASH's -3..+4 keeps M inside the divider's 7..24. Only a valid target is
ever taken (and so only a valid N ever reaches the MASH's registers); an invalid one sets N_ERR to
its reason and changes nothing else: the N in force stays, and so does the MASH's sequence (a CHG in
TRACK or LOCKED leaves LOCK, the state and the modulator alone). At START with no valid N taken
since reset the loop parks in FAIL (CAL_FAIL, M at its reset 16) until START falls or a valid CHG
comes; at START after a valid N the loop comes up at that N. The Icarus bench tb_nrange tries NINT
0, 5, 9, 21, 31 and 20 with NFRAC at START and in lock (M within 7..24 at every DIV edge, N_ERR, and
M against a reference MASH that goes on with the last valid N); pllsim's logic bench has the same
case, and both divider stand-ins count any M outside 7..24 that reaches them as a failure.
The MASH hand-shake (PRE, LOAD, CHANGE): HOLD high; wait until HELD (2 DIV + 2 REF edges); write
N; wait 4 REF cycles and 3 DIV edges; HOLD low; wait until HELD falls. Each wait gives up after 255
REF cycles (no DIV: the oscillator is dead; the band search then fails on its counts).
Same-band test: |CNT_WIN x N - FMID| <= SPAN/256 x FMID, FMID = the chosen band's count at VMID
times its M (VCO cycles a window); with manual codes there is no FMID and every change stays.

## Outputs in each state (registered: one REF cycle after the state)

| state | EN | PREC | PREZ | FUP | FDN | EN3 | ACQ | M (MASH) | codes on the pins |
|---|---|---|---|---|---|---|---|---|---|
| OFF | 0 | 1 | 1 | 0 | 0 | 0 | 0 | held, last N | kept |
| BIAS, PRE, FAIL | 1 | 1 | 1 | 1 | 1 | 0 | 0 | held, NINT | kept / searched |
| BAND | 1 | 1 | 1 | 1 | 1 | 0 | 0 | held, NINT | trial coarse and band |
| GAIN..SOURCE | 1 | trim | trim | trim | trim | trim | 0 | held, 24 or 7 (below) | trial Ip, TZ, TS |
| LOAD | 1 | 1 | 1 | 1 | 1 | 1 | 1 | held, then the target N | final |
| TRACK, LOCKED | 1 | 0 | 0 | 0 | 0 | 1 | lockdet | running | final; FINE steps in LOCKED, TZ and TS may step there (retrim) |
| CHANGE | 1 | 0 | 0 | 0 | 0 | 1 | 1 | held, then the new N | final |

FUP = FDN = 1 with the presets on is the hold: pump 1's two legs on against each other, so the
detector's own pulses can't pull the held nodes off VMID through the switches
(doc/failures/model-band-search-pumps-on.md). LOCK is lockdet's (low outside TRACK and LOCKED). W = 01 when the MASH's NFRAC is non-zero, else
00. CAL_FAIL only in FAIL. Reset: every output at its OFF value, coarse 0, band 16, Ip 16,
TS = TZ = 0x80, fine 256, M = 16, W = 00, N_ERR 0.

## Counts and measurements

Every frequency figure is a count of DIV edges over CNT_WIN REF cycles (fcount), started after
8 REF cycles of settling (the count lags the pins by about 3 cycles).

**Band search** (MASH held at M = NINT, presets on). E = C x NINT x 2^18 - CNT_WIN x (NINT x 2^18
+ NFRAC): E > 0 means f(VMID) above the target. Coarse code: binary over K1..K0 at band 16 (keep
a bit while E <= 0), then the nearer of K and K + 1; band: binary over B4..B0 in that coarse code,
then the nearer of B and B + 1: 11 counts. FAIL when |E| > SPAN/256 x FMID.

**Trims** (loop open, ACQ low: pump 1's small leg only, pump 2 and the large leg off). While a
forced UP runs the MASH holds M = 24 (DIV slower than REF, so the PFD's DN side pulses only t_rst);
during a forced DN, M = 7. Measurements (SETTLE 8, PRESET 1024 REF cycles):

| kind | controls | figure |
|---|---|---|
| BASE | PREC = PREZ = 1, HOLD (FUP = FDN = 1), M = 24 | C0 |
| KICK | PREZ = 1, PREC = 0, FUP, EN3 at the null code TZ0, M = 24: pump 3 draws from VZ what pump 1 puts into VC, so nothing flows in the VZ switch and VMID's source: VC = VMID + Iup1 Rz | C1 |
| ramp H, A, B, C | PRESET cycles of presets with the HOLD; presets open and a ramp: A = FUP with EN3 for 10 L cycles, B = FUP without EN3 for L, C = FDN with EN3 for 10 L (M = 7), H = none; then HOLD: FUP = FDN = 1, EN3 = 0, M = 24, SETTLE, count | CH, CA, CB, CC |

- Null code of the kick (at Ip code 16): CH, then binary over TZ (8 counts of A): keep a bit while
  CA >= CH (Isink3 = Iup1). TZ0 at 0 or 255 fails (WHY = gain). Every pump leg follows the Ip code
  from one reference (spice/bias.sp since merge e15fdd6), so TZ0 holds over the Ip codes tried.
- Gain: C0, then binary over P4..P0 (5 counts) with TZ = TZ0: keep a bit while (C1 - C0) x 24 <=
  GAIN_TARGET x N (GAIN_TARGET is the count difference at M = N, so Ip Rz KVCO / N is held); then
  the chosen code once more (end-stop check, tolerance 1/32 of the target). The holding impedance
  (PREZ's switch and VMID's source) drops out: doc/failures/model-gain-kick-through-prez.md.
- Sink: CH, CB, then binary over TZ (8 counts of A): keep a bit while CA >= CB
  (Iup1 - Isink3 = Iup1 / 10); then A once more (end stop, tolerance (CB - CH) / 16; CB <= CH fails).
- Source: binary over TS (8 counts of C): keep a bit while CC <= 2 CH - CA (Idn1 - Isrc3 =
  Iup1 - Isink3); then C once more (end stop).
The HOLD leaves pump 1's own UP/DN mismatch acting on VZ for the count; it is the same in every
ramp measurement and cancels in each comparison. With CNT_WIN = 2048 (pllsim's benches) the whole
calibration takes about 0.5 ms of loop time.

**Retrim in lock** (retrim.sv; LOCKED, integer class, RETRIM_OFF low; C1, C4): a steady current dI
into VZ is balanced by the pulsed difference D of the side it pushes the phase to, D t_e = dI T,
so a probe of K fine steps reaches the narrow window only when D < K LSB T / W_N. After 2048 cycles
in which the fine code stayed within a step, a round probes UP (FINE - K: D_UP = Iup1 - Isink3)
then DN (FINE + K: D_DN = Idn1 - Isrc3): first K_LO (D = 0.07 Ip); a narrow miss means D is below
the band: TZ - 8 (UP) or TS - 8 (DN); else K_HI (D = 0.13 Ip); no miss means D is above: TZ + 8
or TS + 8. A probe lasts up to 1024 cycles and ends at its first narrow miss; 1024 cycles of
recovery follow each. The fine trim holds during probes. Codes saturate (TRIM_LIM), no CAL_FAIL.

**Lock detector** (each REF edge, WIN_N/WIN_W of the last cycle): ACQ_CNT narrow hits in a row
turn ACQ off (a mode switch); LOCK_CNT more raise LOCK. A loss event is LOSS_CNT wide misses in a
row, or a wrong running count: D += NDIV - 1 each cycle while ACQ is off (NDIV = DIV edges in the
last REF cycle, sampled at REF's fall, so exactly 1 in lock), |D| >= 2 (C2; in both window
classes). A loss HOLD_CNT or more cycles after the switch drops LOCK and turns ACQ on; within
HOLD_CNT it drops LOCK alone (F11), and a loss still standing at the hold-off's end acts then.
TMO_CNT cycles after the switch without LOCK, ACQ turns on again (F11). EN low (outside TRACK and
LOCKED, and for all of CHANGE) clears everything: ACQ on, LOCK off (C5).
In the fractional class (W = 01, G7) a "hit" is not WIN_N alone: lockdet_phase (in lockdet.sv, DIV
domain) predicts each DIV edge's offset D from the MASH's moduli (the transistor divider's latency:
the modulus set after DIVOUT rise k divides rise k+1 to k+2), and a cycle is a hit when WIN_N is
high where |D| < 3/4 period and EARLY has D's sign where |D| >= 3/8 period; these flags are sampled on
REF's fall and the fractional class decides a cycle later than the integer one, whose rules are
unchanged.

**Gain over a change of N** (gainhold in trim.sv, G8): in TRACK, LOCKED and CHANGE the Ip code on
the pins is the trimmed one stepped by round(G(N) - G(N_cal)), G = ln N / ln 1.041 (the Ip DAC's mean
ratio a code), N_cal the target at the last calibration; in every other state the trim's code.

**Fine trim** (LOCKED only; G3): blocks of B REF cycles; E = cycles with EARLY high; E > B/2 + B/16:
FINE + 1, E < B/2 - B/16: FINE - 1; saturates at 0 and 511 (FINE_LIM) without CAL_FAIL (C4). FINE
above 256 is taken to source current into VZ (raise the frequency): EARLY high (REF before DIV) asks
for more. Two rates: after each LOAD of the fine code (the calibration, or the manual codes) a fast
walk with B = 32, doubled at every block that reverses the last step or holds, up to B = 512, the
background walk, which stays until the next LOAD. In the fractional window class only B = 512 (a
short block reads the MASH's phase pattern). The first step comes 34 REF cycles after LOCK rises
(32 locked cycles, the state's and the pins' registers), so the loop benches that stop 12 to 33
cycles after LOCK see none. Why these numbers (the lock-mode tail tau = Rz 10 Cz = 143 REF cycles at
tt; a block shorter than tau walks about tau / B codes past the null before it reverses):
doc/failures/rtl-fine-trim-rate.md, with pllsim's runs of each choice (tools/fine_rates.sh).

## Assumptions about the analog blocks (to be confirmed by their owners)

- While FUP (FDN) is high the PFD still pulses its other side from REF and DIV (spice/pfd.sp ORs
  the force into the output pair); the trims rely on M = 24 / 7 to keep those pulses at t_rst.
- FUP = FDN = 1 turns both of pump 1's legs on (and pump 3's with EN3, pump 2's and the large leg's
  with ACQ: LOAD); the presets then see only the legs' mismatch.
- The fine trim's step is a fixed fraction of Ip (spice/bias.sp: Ip/65536), so the retrim's probe
  sizes hold at every Ip code; pump 3's sink DAC reaches Iup1 (the kick's null code).
- FINE above 256 sources current into VZ; TZ higher = more pump-3 sink, TS higher = more source.
- The oscillator's frequency rises with the coarse code and the band code.
