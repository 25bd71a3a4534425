# Trim tracking and mismatch records

The self-timing develops the read column for a pulse that RMATCH starts and SAEIN ends,
and SAE rises only once the word line is below 0.3 V. RMATCH and SAEIN come from one chain:
RDONE passes one buffer to a match stage held at code 2 and to the trimmed stage, each a
copy of the cell's read stack discharging a node loaded by gates that the code switches,
so the pulse should follow the read current over supply and temperature, and mismatch
ahead of the two stages moves both edges alike. The search finds its code once, after
reset, and the part may then move across the whole range. These records show how far a
code found at one extreme holds at the other and how far the knee of the search moves
under mismatch. They take too long for CI, so they are make targets, and every figure
below is from the schematic.

## Trim sweep at the corners

`signoff sim signoff/sopclasram.toml trim --corner C`, one column with CALRD high, so a
read passes only when the differential at SAE beats the skew. The figures are the trim runs
of the clean-clone CI run of commit db48d9b (README, Run times), on the one-chain delay
line. The search fails at the first failing code from 15 down and settles four codes above
it.

| corner | dv at codes 0 to 15 (mV) | first failing code | code chosen | dv there (mV) | word line below 0.3 V to SAE (ps) | write pulse (ns) |
|---|---|---|---|---|---|---|
| tt | 0 1 0 0 1 1 1 1 214 361 601 624 753 822 918 1002 | 7 | 11 | 624 | 402 | 0.50 |
| ss | 0 1 0 0 0 259 246 340 561 542 652 748 826 950 1032 1092 | 4 | 8 | 561 | 670 | 0.78 |
| ff | 0 1 1 1 1 1 1 1 1 94 284 469 663 774 901 975 | 8 | 12 | 663 | 312 | 0.36 |
| sf | 0 1 1 0 28 13 319 496 766 778 881 1062 1259 1266 1339 1437 | 5 | 9 | 778 | 594 | 0.70 |
| fs | 0 1 0 1 0 0 0 0 1 7 119 265 389 470 503 575 | 9 | 13 | 470 | 470 | 0.62 |

Code 0 stays under 30 mV and code 15 is far above the skew at every corner. The word line
drivers pass no pulse shorter than about 80 ps, so the lowest codes give no differential
and one step at the knee is worth about 100 mV to 300 mV. The chosen code therefore holds 470
mV to 780 mV instead of a few steps above the skew. The cell flips in 174 ps at sf (column,
sf), so the write pulse there is 4.0 flip times.

The high bitline sags by 405 mV to 564 mV within 1 ns of SAE (`kick_max_mv`), because the
read mux stays conducting and the frozen bitlines carry the charge that the StrongARM
input pair draws as TAIL falls. The sag is common to both lines and every read at or
above the knee resolves correctly.

## Code reuse across supply and temperature

`make tracking` runs the trim bench at 1.98 V, 70 C and at 1.62 V, 0 C for tt, ss and ff,
and `tools/tracking.py` takes the code chosen at each extreme and looks up its differential
at the other. Each must give at least 100 mV. On the one-chain delay line (match stage at
code 2, trimmed stage of 8.2 ps a step at tt), the six runs (`signoff sim
signoff/sopclasram.toml trim --corner C --at vdd=V --at temp=T`, then `python3
tools/tracking.py build/tracking tt ss ff`) gave:

| corner | code found at | code | dv at the other extreme (mV) | result |
|---|---|---|---|---|
| tt | 1.98 V, 70 C | 12 | 771.9 | pass |
| tt | 1.62 V, 0 C | 10 | 401.8 | pass |
| ss | 1.98 V, 70 C | 11 | 747.9 | pass |
| ss | 1.62 V, 0 C | 8 | 177.8 | pass |
| ff | 1.98 V, 70 C | 12 | 664.6 | pass |
| ff | 1.62 V, 0 C | 11 | 468.6 | pass |

| run | dv at codes 0 to 15 (mV) | first failing code | code chosen | dv there (mV) | word line below 0.3 V to SAE (ps) | write pulse (ns) |
|---|---|---|---|---|---|---|
| tt, 1.98 V, 70 C | 0 1 1 1 1 1 1 1 28 279 402 594 729 801 881 981 | 8 | 12 | 729 | 342 | 0.46 |
| tt, 1.62 V, 0 C | 0 1 1 1 1 1 33 130 317 455 566 616 772 824 979 1045 | 6 | 10 | 566 | 513 | 0.60 |
| ss, 1.98 V, 70 C | 0 1 1 1 1 1 1 1 178 357 573 660 763 861 949 994 | 7 | 11 | 660 | 421 | 0.57 |
| ss, 1.62 V, 0 C | 0 1 0 0 0 259 246 340 561 542 652 748 826 950 1032 1092 | 4 | 8 | 561 | 670 | 0.78 |
| ff, 1.98 V, 70 C | 0 1 1 1 1 1 1 1 1 94 284 469 663 774 901 975 | 8 | 12 | 663 | 312 | 0.36 |
| ff, 1.62 V, 0 C | 0 1 0 0 1 1 1 1 344 345 533 571 665 734 903 997 | 7 | 11 | 571 | 421 | 0.47 |

The knee moves by one to three codes between the extremes. The weakest case is the code
found cold at ss (8) used hot, where the hot knee is code 7: it still gave 177.8 mV,
since one step there is worth about 180 mV.

### Earlier record, two delay lines

With RMATCH from a second delay line of 15 stages held at code 0 and a 4.8 ps step at
tt, and SAE armed from the fall of WLEN (WLDOWN):

| corner | code found at | code | dv at the other extreme (mV) | result |
|---|---|---|---|---|
| tt | 1.98 V, 70 C | 11 | 709.9 | pass |
| tt | 1.62 V, 0 C | 9 | 351.5 | pass |
| ss | 1.98 V, 70 C | 11 | 859.7 | pass |
| ss | 1.62 V, 0 C | 9 | 540.7 | pass |
| ff | 1.98 V, 70 C | 14 | 753.2 | pass |
| ff | 1.62 V, 0 C | 11 | 396.8 | pass |

### Earlier record, SAE armed from WLEN and its delayed copy

The same record with the earlier arming, where only tt was run on the macro's delay line:

| corner | code found at | code | dv at the other extreme (mV) | result |
|---|---|---|---|---|
| tt | 1.98 V, 70 C | 12 | 752 | pass |
| tt | 1.62 V, 0 C | 8 | 16 | fail |
| ss, ff | both | | not run yet | open |

At tt the knee sits at code 9 when hot (first failing code 8) and at code 5 when cold
(first failing code 4). The delay stages slow by 1.37 times from hot to cold, and so does
a code step (4.3 ps to 5.9 ps), but the part of the WLEN pulse that the code does not set
grows from 68 ps to 112 ps, because it is the buf_1 and inv_1 on the cut less the pulse
that the word line drivers pass. A code found cold is four codes above its knee but one
code below the hot knee.

A branch with fast legs of 2 um instead of 0.42 um (8.1 ps a code hot and 11.3 ps cold at
tt) passed both directions at tt, ss and ff, with 615 mV at the weakest:

| corner | code found at | code | dv at the other extreme (mV) | result |
|---|---|---|---|---|
| tt | 1.98 V, 70 C | 8 | 968.7 | pass |
| tt | 1.62 V, 0 C | 6 | 615.0 | pass |
| ss | 1.98 V, 70 C | 7 | 1008.9 | pass |
| ss | 1.62 V, 0 C | 6 | 682.3 | pass |
| ff | 1.98 V, 70 C | 9 | 921.4 | pass |
| ff | 1.62 V, 0 C | 7 | 651.9 | pass |

It raised the differential at the chosen code to 600 mV to 950 mV (761 mV at tt, 946 mV at
sf, 599 mV at fs), because the knee still jumps in one code and the codes above it were
twice as long. The macro keeps the 0.42 um legs, because it is over its power limit at tt
and the whole circuit was not run with the longer step. A knee offset that follows the
drivers' minimum pulse, from gates of the same kind on the RMATCH and cut paths, would let
the step stay short.

## Mismatch

`make mismatch` runs 20 fixed-seed samples of the trim bench at tt, ss and ff through
`benches/trim_records.toml` (row `trim_mismatch`, at least 100 mV at the code that each
sample's own search chooses) and types the tables below with `tools/mismatch.py`. Each
table gives, for each sample (schematic), the first failing code (-1 where no code
failed), the chosen code, its differential at SAE and the least time from the word line
below 0.3 V to SAE over the sweep (row `wl_cut`). These runs are of the one-chain delay
line, `signoff sim benches/trim_records.toml trim --corner tt,ss,ff --samples 20 -j 5`.

| tt sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| first failing code | 7 | 9 | 7 | 7 | 7 | 7 | 7 | 6 | 6 | 5 | 7 | 8 | 7 | 8 | 6 | 7 | 6 | 8 | 6 | 6 |
| chosen code | 11 | 13 | 11 | 11 | 11 | 11 | 11 | 10 | 10 | 9 | 11 | 12 | 11 | 12 | 10 | 11 | 10 | 12 | 10 | 10 |
| dv at the chosen code (mV) | 653 | 557 | 596 | 759 | 547 | 533 | 534 | 712 | 773 | 697 | 544 | 605 | 621 | 535 | 597 | 578 | 698 | 665 | 485 | 570 |
| least word line to SAE (ps) | 386 | 420 | 409 | 413 | 401 | 399 | 401 | 406 | 403 | 392 | 405 | 406 | 404 | 412 | 403 | 399 | 379 | 403 | 406 | 412 |

tt, 20 samples: knee spread 4 codes (5 to 9), chosen codes 9 to 13, least dv 485 mV, 0 with no failing code, 0 clamped at code 15, 0 under 100 mV

| ss sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| first failing code | 5 | 7 | 6 | 4 | 5 | 6 | 5 | 4 | 2 | 1 | 6 | 6 | 5 | 6 | 4 | 4 | 3 | 6 | 4 | 4 |
| chosen code | 9 | 11 | 10 | 8 | 9 | 10 | 9 | 8 | 6 | 5 | 10 | 10 | 9 | 10 | 8 | 8 | 7 | 10 | 8 | 8 |
| dv at the chosen code (mV) | 687 | 484 | 551 | 529 | 467 | 635 | 458 | 637 | 570 | 483 | 571 | 498 | 601 | 500 | 571 | 439 | 506 | 493 | 601 | 552 |
| least word line to SAE (ps) | 640 | 700 | 689 | 693 | 671 | 660 | 669 | 682 | 673 | 652 | 674 | 670 | 676 | 679 | 669 | 670 | 627 | 664 | 685 | 687 |

ss, 20 samples: knee spread 6 codes (1 to 7), chosen codes 5 to 11, least dv 439 mV, 0 with no failing code, 0 clamped at code 15, 0 under 100 mV

| ff sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| first failing code | 8 | 10 | 8 | 8 | 8 | 9 | 9 | 8 | 7 | 7 | 9 | 10 | 8 | 10 | 8 | 8 | 8 | 9 | 9 | 8 |
| chosen code | 12 | 14 | 12 | 12 | 12 | 13 | 13 | 12 | 11 | 11 | 13 | 14 | 12 | 14 | 12 | 12 | 12 | 13 | 13 | 12 |
| dv at the chosen code (mV) | 696 | 645 | 715 | 776 | 640 | 659 | 698 | 814 | 820 | 807 | 694 | 742 | 683 | 675 | 726 | 595 | 884 | 668 | 747 | 742 |
| least word line to SAE (ps) | 300 | 327 | 314 | 316 | 310 | 311 | 312 | 314 | 310 | 302 | 316 | 313 | 310 | 319 | 312 | 309 | 294 | 315 | 314 | 318 |

ff, 20 samples: knee spread 3 codes (7 to 10), chosen codes 11 to 14, least dv 595 mV, 0 with no failing code, 0 clamped at code 15, 0 under 100 mV

Every one of the 60 samples found a failing code, none was clamped at code 15 and none
raised CAL_FAIL, and the least differential at the chosen code was 439 mV (ss). The knee
spread over 4 codes at tt and 3 at ff, against 10 and 8 with two delay lines, but over 6 at
ss, and two ss samples put it at code 2 and code 1, short of three codes above code 0.

The pulse offset that the two stages set (SAEIN less RMATCH at code 0, from the figures
`t_delay_code0_ps`, `t_wlen_rwl_ps` and `t_replica_ps`) has a sigma of 5.3 ps at tt, 9.7 ps
at ss and 3.5 ps at ff over the samples, 0.6, 0.8 and 0.5 codes, and follows the knee with
a correlation of -0.75, -0.65 and -0.73. The knee's own sigma is 0.9, 1.5 and 0.9 codes,
so by that correlation about a third of its variance at ss comes from the two stages and
the rest from what follows SAEIN: the cut gates, the word line driver, whose pulse must
pass its NAND and inverter, and the column. Two changes measured on the same seeds at ss,
wider stages and cut gates one size up, brought the spread to 4 and 3 codes
(`doc/failures.md`); neither is in this record.

### Earlier record, two delay lines

With RMATCH from a second delay line of 15 stages held at code 0, at tt and ss:

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt first failing code | 6 | 5 | 1 | 1 | 11 | 6 | 7 | 6 | 1 | 4 | 5 | 3 | 6 | 3 | 3 | 6 | 5 | 5 | 6 | 7 |
| tt code | 10 | 9 | 5 | 5 | 15 | 10 | 11 | 10 | 5 | 8 | 9 | 7 | 10 | 7 | 7 | 10 | 9 | 9 | 10 | 11 |
| tt dv (mV) | 703 | 697 | 703 | 650 | 702 | 569 | 650 | 608 | 581 | 649 | 651 | 598 | 607 | 631 | 642 | 682 | 700 | 594 | 662 | 729 |
| tt cut (ps) | 411 | 419 | 414 | 405 | 417 | 411 | 425 | 415 | 408 | 408 | 414 | 411 | 414 | 407 | 412 | 439 | 412 | 423 | 417 | 422 |
| ss first failing code | 2 | 3 | -1 | -1 | 9 | 5 | 4 | 4 | -1 | 1 | 3 | 2 | 4 | 1 | 1 | 5 | 3 | 3 | 4 | 4 |
| ss code | 6 | 7 | 3 | 3 | 13 | 9 | 8 | 8 | 3 | 5 | 7 | 6 | 8 | 5 | 5 | 9 | 7 | 7 | 8 | 8 |
| ss dv (mV) | 510 | 842 | 888 | 828 | 718 | 555 | 599 | 574 | 662 | 605 | 617 | 634 | 627 | 764 | 700 | 734 | 765 | 615 | 664 | 752 |
| ss cut (ps) | 678 | 692 | 684 | 672 | 681 | 681 | 706 | 697 | 683 | 675 | 693 | 689 | 693 | 678 | 692 | 738 | 675 | 705 | 690 | 696 |

Every sample met the row: 569 mV to 729 mV at tt and 510 mV to 888 mV at ss, and the
word line was below 0.3 V at least 405 ps before SAE at tt and 672 ps at ss. No sample
fired SAE twice or ahead of the word line. The first failing code still moves by up to
ten codes over the samples, because mismatch between the stages of the RMATCH line and
the SAEIN line shifts the pulse by several 5 ps steps. At ss three samples found no
failing code (code 0 already passed) and set code 3 by rule, which gave 662 mV to 888 mV;
the specification's search must fail at some code at tt and at ss on the nominal circuit,
which the whole circuit shows at every corner.

### Earlier record, SAE armed from WLEN and its delayed copy

The same command with the earlier self-timing, whose SAE was armed from WLOFF, the NOR of
WLEN and WLEN through a delay gate:

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt code | 10 | 14 | 5 | 13 | 7 | 11 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 11 | 11 | 9 | 12 | 8 | 13 | 6 |
| tt dv (mV) | 586 | 573 | 697 | 661 | 705 | 626 | 544 | 667 | 605 | 665 | 668 | 668 | 679 | 700 | 691 | 709 | 655 | 653 | 611 | 687 |
| ss code | 7 | 13 | 3 | 13 | 3 | 7 | 8 | 8 | 7 | 7 | 7 | 5 |  | 7 | 11 |  | 11 | 5 | 12 | 4 |
| ss dv (mV) | 553 | 611 | 921 | 784 | 672 | 457 | 718 | 767 | 654 | 666 | 697 | 660 |  | 546 | 808 |  | 783 | 647 | 609 | 784 |

At ss samples 13 and 16 fired SAE twice in one read and their posts failed (empty cells),
and sample 14 raised SAE 174 ps before the word line was below 0.3 V. The cause and the
change of arming are in `doc/failures.md` ("Self-timing under mismatch at ss" and "SAE
armed from the fall of WLEN").
