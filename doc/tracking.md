# Trim tracking and mismatch records

The self-timing develops the read column for a pulse that RMATCH starts and SAEIN ends,
and SAE rises only once the word line is below 0.3 V. RMATCH and SAEIN come from one chain:
RDONE passes one buffer to a match stage and to the trimmed stage, each a copy of the
cell's read stack discharging a node that gates load: the match stage carries one and a
half units held on, and the trimmed stage four gates that the code holds on. The
cut is one gate from SAEIN, so the pulse follows the read current over supply and
temperature, and mismatch ahead of the two stages moves both edges alike. The search finds its code once, after
reset, and the part may then move across the whole range. These records show how far a
code found at one extreme holds at the other and how far the knee of the search moves
under mismatch. The code reuse is the tracking bench, which CI runs at tt, ss and ff; the
mismatch records take too long for CI and are a make target. Every figure below is from
the schematic, with every kit cell as its extracted layout.

## Trim sweep at the corners

`signoff sim signoff/sopclasram_timing.toml trim --corner C`, one column with CALRD high, so a
read passes only when the differential at SAE beats the skew. The figures are the trim runs
of the clean-clone CI run of commit b370da6 (`signoff run signoff/sopclasram_timing.toml`).
The search fails at the first failing code from 15 down and settles four codes above it.

| corner | dv at codes 0 to 15 (mV) | first failing code | code chosen | dv there (mV) | word line below 0.3 V to SAE (ps) | write pulse (ns) |
|---|---|---|---|---|---|---|
| tt | 0 1 1 1 1 1 183 487 778 875 1020 1164 1250 1304 1453 1476 | 5 | 9 | 875 | 551 | 0.55 |
| ss | 0 1 0 0 0 0 430 514 860 1035 1117 1129 1231 1297 1366 1425 | 5 | 9 | 1035 | 936 | 0.86 |
| ff | 0 1 1 1 1 1 1 1 488 723 846 989 1113 1222 1343 1440 | 7 | 11 | 989 | 412 | 0.38 |
| sf | 0 1 0 1 1 1 683 748 1098 1251 1413 1419 1466 1488 1519 1525 | 5 | 9 | 1251 | 805 | 0.76 |
| fs | 0 1 0 1 0 1 0 49 449 558 592 686 787 833 878 905 | 7 | 11 | 686 | 657 | 0.66 |

Code 0 stays under 30 mV and code 15 is far above the skew at every corner. The word line
drivers pass no pulse shorter than about 80 ps, so the lowest codes give no differential
and one step at the knee is worth about 200 mV to 700 mV. The chosen code therefore holds
686 mV to 1251 mV instead of a few steps above the skew. The knee sits between codes 5
(tt, ss, sf) and 7 (ff, fs), inside the row `knee` with two codes to spare at the bottom and
four at the top.

The high bitline sags by 402 mV to 565 mV within 1 ns of SAE (`kick_max_mv`), because the
read mux stays conducting and the frozen bitlines carry the charge that the StrongARM
input pair draws as TAIL falls. The sag is common to both lines and every read at or
above the knee resolves correctly.

## Code reuse across supply and temperature

The tracking bench (`tools/tracking.py`, a command bench of the sign-off) runs the trim
bench at 1.98 V, 70 C and at 1.62 V, 0 C on a corner's models, takes the code chosen at each
extreme and looks up its differential at the other. The rows `tracking_cold_to_hot` and
`tracking_hot_to_cold` hold each at 100 mV or more at tt, ss and ff. `make tracking`
(`signoff sim signoff/sopclasram_timing.toml tracking --corner tt,ss,ff -j 3`, then
`python3 tools/tracking.py --table build/tracking tt ss ff`) and the clean-clone CI run of
commit b370da6 gave:

| corner | found at | code | first failing code there | dv at the other extreme (mV) | result |
|---|---|---|---|---|---|
| tt | 1.98 V, 70 C | 10 | 6 | 1032.7 | pass |
| tt | 1.62 V, 0 C | 8 | 4 | 652.0 | pass |
| ss | 1.98 V, 70 C | 10 | 6 | 1117.3 | pass |
| ss | 1.62 V, 0 C | 9 | 5 | 827.3 | pass |
| ff | 1.98 V, 70 C | 11 | 7 | 1183.5 | pass |
| ff | 1.62 V, 0 C | 9 | 5 | 723.1 | pass |

| run | dv at codes 0 to 15 (mV) | first failing code | code chosen |
|---|---|---|---|
| tt, 1.98 V, 70 C | 0 1 1 1 1 1 1 322 652 844 958 1045 1146 1284 1391 1460 | 6 | 10 |
| tt, 1.62 V, 0 C | 0 1 1 1 0 114 508 593 848 975 1033 1221 1233 1346 1411 1442 | 4 | 8 |
| ss, 1.98 V, 70 C | 0 1 1 1 1 1 1 154 711 827 946 1024 1158 1252 1386 1468 | 6 | 10 |
| ss, 1.62 V, 0 C | 0 1 0 0 0 0 430 514 860 1035 1117 1129 1231 1297 1366 1425 | 5 | 9 |
| ff, 1.98 V, 70 C | 0 1 1 1 1 1 1 1 488 723 846 989 1113 1222 1343 1440 | 7 | 11 |
| ff, 1.62 V, 0 C | 0 1 0 0 0 1 430 479 733 846 1072 1183 1249 1361 1343 1404 | 5 | 9 |

The knee moves up one or two codes from cold to hot (two at tt and ff, one at ss), at most
half of the four codes that the search keeps above it, so every code found at one extreme
is at least two codes above the knee at the other, and the weakest case, the code found cold at tt read hot, gives
652.0 mV. Both edges of the pulse are read-stack delays on gate loads and the cut is one
gate from SAEIN. With a buf_1 on the cut and the match stage at code 4 (commit 5a7c1c7) the
knee moved from code 5 cold to code 9 hot at tt and the code found cold gave 0.9 mV hot
(`doc/failures.md`, Code found cold read hot).

### Earlier record, one chain on the kit's SPICE

On commit 3326c7f, with the kit cells on the kit's SPICE and the match stage at code 2,
the weakest case was the code found cold at ss (8) used hot, with 177.8 mV; every case
passed.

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
below 0.3 V to SAE over the sweep (row `wl_cut`).

On commit b370da6 ss alone was run (`signoff sim benches/trim_records.toml trim --corner
ss --samples 20 -j 2`, then `python3 tools/mismatch.py build/mismatch_ss ss`):

| ss sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| first failing code | 6 | 4 | 4 | 5 | 3 | 5 | 5 | 5 | 5 | 6 | 5 | 6 | 4 | 6 | 5 | 5 | 6 | 5 | 5 | 4 |
| chosen code | 10 | 8 | 8 | 9 | 7 | 9 | 9 | 9 | 9 | 10 | 9 | 10 | 8 | 10 | 9 | 9 | 10 | 9 | 9 | 8 |
| dv at the chosen code (mV) | 1057 | 915 | 1037 | 855 | 913 | 933 | 1112 | 1048 | 969 | 1143 | 991 | 848 | 960 | 737 | 854 | 1199 | 1055 | 1136 | 955 | 851 |
| least word line to SAE (ps) | 954 | 953 | 961 | 954 | 926 | 979 | 961 | 939 | 945 | 952 | 919 | 919 | 920 | 958 | 972 | 950 | 941 | 894 | 935 | 934 |

ss, 20 samples: knee spread 3 codes (3 to 6), chosen codes 7 to 10, least dv 737 mV, 0 with no failing code, 0 clamped at code 15, 0 under 100 mV

At ss every sample found a failing code, none was clamped, and the least differential at
the chosen code was 737 mV. The knee spread over 3 codes (3 to 6), two codes lower than on
commit f7a568e (5 to 8), since the nominal knee at ss moved from code 7 to code 5, and
sample 5 sits at code 3, the bottom of the row `knee`. tt and ff have not been run on this
design (`trim_range_mismatch` on `signoff/pending`).

### Earlier record, the trimmed stage's fixed gate

On commit f7a568e, with the pulse's offset at code 0 as the trimmed stage's fixed gate and
the match stage's gates held off, ss alone was run the same way:

| ss sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| first failing code | 7 | 8 | 5 | 7 | 5 | 5 | 6 | 5 | 6 | 8 | 7 | 6 | 6 | 6 | 5 | 8 | 7 | 7 | 7 | 6 |
| chosen code | 11 | 12 | 9 | 11 | 9 | 9 | 10 | 9 | 10 | 12 | 11 | 10 | 10 | 10 | 9 | 12 | 11 | 11 | 11 | 10 |
| dv at the chosen code (mV) | 897 | 973 | 915 | 863 | 803 | 1019 | 1039 | 851 | 796 | 854 | 641 | 990 | 1049 | 927 | 716 | 1018 | 872 | 1009 | 1151 | 868 |
| least word line to SAE (ps) | 953 | 947 | 954 | 961 | 925 | 978 | 956 | 940 | 949 | 954 | 928 | 917 | 924 | 950 | 979 | 959 | 937 | 891 | 928 | 938 |

ss, 20 samples: knee spread 3 codes (5 to 8), chosen codes 9 to 12, least dv 641 mV, 0 with no failing code, 0 clamped at code 15, 0 under 100 mV

At ss every sample found a failing code, none was clamped, and the least differential at
the chosen code was 641 mV; the knee spread over 3 codes (5 to 8), where it spread over 5
(2 to 7) with one sample below code 3 before the fixed gate.

### Earlier record, match stage at code 4 and a buf_1 on the cut

These runs are of commit 4624c57, `signoff sim benches/trim_records.toml trim --corner
tt,ss,ff --samples 20 -j 4`.

| tt sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| first failing code | 7 | 8 | 7 | 8 | 8 | 7 | 7 | 8 | 7 | 6 | 6 | 7 | 7 | 7 | 9 | 6 | 6 | 8 | 9 | 8 |
| chosen code | 11 | 12 | 11 | 12 | 12 | 11 | 11 | 12 | 11 | 10 | 10 | 11 | 11 | 11 | 13 | 10 | 10 | 12 | 13 | 12 |
| dv at the chosen code (mV) | 849 | 893 | 884 | 978 | 826 | 719 | 828 | 1100 | 1061 | 985 | 913 | 812 | 845 | 855 | 995 | 697 | 983 | 791 | 950 | 844 |
| least word line to SAE (ps) | 532 | 574 | 559 | 573 | 563 | 554 | 561 | 553 | 559 | 555 | 546 | 554 | 552 | 564 | 553 | 549 | 549 | 549 | 564 | 568 |

tt, 20 samples: knee spread 3 codes (6 to 9), chosen codes 10 to 13, least dv 697 mV, 0 with no failing code, 0 clamped at code 15, 0 under 100 mV

| ss sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| first failing code | 4 | 6 | 5 | 4 | 6 | 5 | 5 | 5 | 4 | 4 | 2 | 5 | 6 | 4 | 7 | 4 | 3 | 5 | 6 | 5 |
| chosen code | 8 | 10 | 9 | 8 | 10 | 9 | 9 | 9 | 8 | 8 | 6 | 9 | 10 | 8 | 11 | 8 | 7 | 9 | 10 | 9 |
| dv at the chosen code (mV) | 1029 | 928 | 969 | 883 | 763 | 834 | 984 | 1029 | 1073 | 1097 | 878 | 880 | 1075 | 920 | 1161 | 853 | 1063 | 740 | 779 | 751 |
| least word line to SAE (ps) | 891 | 973 | 954 | 962 | 961 | 934 | 962 | 936 | 937 | 939 | 918 | 931 | 928 | 955 | 932 | 917 | 928 | 922 | 946 | 951 |

ss, 20 samples: knee spread 5 codes (2 to 7), chosen codes 6 to 11, least dv 740 mV, 0 with no failing code, 0 clamped at code 15, 0 under 100 mV

| ff sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| first failing code | 9 | 10 | 9 | 9 | 10 | 10 | 9 | 10 | 9 | 8 | 8 | 10 | 10 | 9 | 10 | 9 | 8 | 10 | 11 | 10 |
| chosen code | 13 | 14 | 13 | 13 | 14 | 14 | 13 | 14 | 13 | 12 | 12 | 14 | 14 | 13 | 14 | 13 | 12 | 14 | 15 | 14 |
| dv at the chosen code (mV) | 960 | 964 | 1007 | 925 | 876 | 889 | 918 | 1078 | 1094 | 1028 | 901 | 959 | 966 | 897 | 972 | 756 | 1045 | 804 | 955 | 956 |
| least word line to SAE (ps) | 405 | 430 | 421 | 428 | 421 | 423 | 421 | 417 | 419 | 416 | 412 | 418 | 417 | 427 | 418 | 413 | 411 | 420 | 426 | 425 |

ff, 20 samples: knee spread 3 codes (8 to 11), chosen codes 12 to 15, least dv 756 mV, 0 with no failing code, 0 clamped at code 15, 0 under 100 mV

Every one of the 60 samples found a failing code, none was clamped at code 15 and none
raised CAL_FAIL, and the least differential at the chosen code was 697 mV (tt). The knee
spread over 3 codes at tt and at ff, and over 5 at ss, where one sample put it at code 2,
short of three codes above code 0. One ff sample chose code 15 from a knee at code 11, at
the top of the range.

### Earlier record, one chain on the kit's SPICE

On commit 3326c7f, with the kit cells on the kit's SPICE and the match stage at code 2,
the knee spread over 4 codes at tt (5 to 9), 6 at ss (1 to 7) and 3 at ff (7 to 10), and
the least differential at the chosen code was 439 mV. The pulse offset that the two
stages set had a sigma of 5.3 ps at tt, 9.7 ps at ss and 3.5 ps at ff, about a third of
the knee's variance at ss, and the rest came from the cut gates, the word line driver and
the column. Two changes measured on those seeds at ss, wider stages and cut gates one size
up, brought the spread to 4 and 3 codes (`doc/failures.md`).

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
