# cp1/cp3/bias: mid-code differences far from 0.1 Ip (R1, R5)

What failed: benches/pump.sp at tt (first pass, commit a5b58de): Iup1 22.16, Idn1 20.73, Idn3 18.93,
Iup3 20.17 uA, so Iup1 - Idn3 = 3.23 uA and Idn1 - Iup3 = 0.56 uA against 0.1 Ip = 2 uA; the trims' range
would be spent on systematic error.

Cause: each leg is an exact (servoed) copy of a master in bias, so the error is in the masters' feeds.
Iup1 and Iup3 come from pip (nip -> NMIP -> NDPP -> PMOS copies), Idn1 and Idn3 from nip (one NMOS
copy): every mirror step whose output drain sits about 0.1 V above its diode's gains 2 to 4 % (weak
inversion, L = 40n, gm/gds 50 to 90), so the pip path ran 6.8 % (tt), 11.1 % (ss), 7.2 % (ff) above the
nip path. Each difference pairs one leg of each path, so both moved, in opposite directions.

Attempt 3 (this pass; attempts 1 and 2 were the first pass's re-centring of the chain): masters
re-ratioed from the measured step gains at tt, ss and ff (NIP 30 of 32 fins, NIN 28 of 32, TZ master 17
fins against cp3's 14-fin reference, TS master 23 against 18), and VBP's master at 1.25 uA a fin (8 fins)
so that NIP's drain sits nearer pip's level at ss. Result (benches/pump.sp, schematic, VC = 0.35 V):
d_up / d_dn = 2.01 / 2.04 uA at tt (Ip 19.4..19.7), 2.35 / 1.77 at ss (Ip 21.1), 2.24 / 2.01 at ff
(Ip 20.4..20.6), 1.21 / 2.06 at ss, -40 C (Ip 15.2..15.9), 3.74 / 1.60 at ff, 125 C (Ip 27.0..27.8).
Within +-0.35 uA of 0.1 Ip at tt, ss and ff; the temperature ends are 0.3 / 0.5 uA (ss, -40 C) and
1.0 / 1.1 uA (ff, 125 C) off: the ratio of the step gains moves with temperature, which a fin ratio
can't follow.

Open: a fin ratio corrects the steps only where their gain is what it was measured to be. The fix
that removes it: pair each difference in one branch by KCL (pump 1's replica and pump 3's opposite
replica in series, or pump 3's references copied from pump 1's servoed gate at the same drain
voltage), with the trims as a bipolar injection that is zero at mid-code.
