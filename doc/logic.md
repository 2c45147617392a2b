# Control logic

The control logic (drisa_ctrl) is not built yet. This page holds the rules that it must follow, so that the RTL, its bench and the model start from them. The sequence, registers and ports are those of the architecture's logic section, with the changes below from the design review.

## Sequence

| step | cycles | change from the plan |
| --- | --- | --- |
| settle | 32 | none |
| band search | 120 | none |
| gain | 192 | none |
| delay | 80 | none |
| trim | 4 | trim_fail is also set when the code that meets the trim target lies outside 0 to 31 (S2) |
| helper | 256 | lengthened from 128 cycles (S1); with the case's 7.6 Mrad/s pole, the 74 ps left after 512 ns falls to about 1.5 ps after 1024 ns |
| sampling loop | 96 | none |
| total | 780 | 3.12 us against the specification's 4 us |

## Registers

NDIV, BAND and TRIM are written into shadow registers. The live values change only when start is written. Start first clears oe, then applies the shadow values and runs the whole calibration unless manual is set (S3). A write while locked therefore never disturbs the running clock, and relock with the stored band and trim applies only to a loss of lock at an unchanged N.

## Model bench

The model bench runs cold starts at all nine values of N and reports, at each, the bandwidth that lies worst against either of its limits (S2). It sweeps the sampling lock point's offset from the PFD's zero over one ring period at N = 16 and N = 24 (S1).
