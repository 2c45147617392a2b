# Dead-zone fault gave no figure for its bench

The first test bug for the dead-zone rows gave the delay stages' pull-down one nmos fin in place of two, so that the dead zone would pass its 400 ps. On a patched copy of 7791d98, `signoff sim signoff/drisa.toml deadzone --corner ss` printed dz_up_ps = 573.9 ps and dz_dn_ps = 573.7 ps in its log, but signoff marked both rows not measured. The deck's first run sends a 450 ps up pulse to check that upz carries the whole of it, and a dead zone longer than that pulse held it, so the measures wupz and wdnz found no edge, and signoff counts a row whose other figures rest on a failed measure as not measured. That is a failure but no catch. The bug now gives the pull-down four fins, which shortens the dead zone to 178.7, 222.2 and 150.3 ps on the up side at tt, ss and ff (287, 347 and 247 ps in CI on 0b79312), inside the range the deck's first run can measure. The deck still cannot measure a dead zone much longer than 450 ps, which it reports as a row not measured.
