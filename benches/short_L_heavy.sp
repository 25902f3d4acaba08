* written by scripts/short_paths.py: two-stage timed paths of the L cells, heavy load
* a 20 ps ramp into INVx1 and the cell under test, every timing group and side state of benches/short_L.tsv
.param slew=20p ramp='slew/0.8' start=20p second=470p wire=6f buffer_wire=80f
.option klu
VDD vdd 0 {vdd}
VSS vss 0 0
VIN in 0 pwl(0 0 'start' 0 'start+ramp' {vdd} 'second' {vdd} 'second+ramp' 0)

* path 35: AOI22xp5 A1, A2=1 B1=0 B2=0
X35D vss vdd in a35 INVx1_ASAP7_75t_L
X35 vss vdd a35 vdd vss vss y35 AOI22xp5_ASAP7_75t_L
X35L1 vss vdd y35 z35_1 INVx1_ASAP7_75t_L
X35L2 vss vdd y35 z35_2 INVx1_ASAP7_75t_L
X35L3 vss vdd y35 z35_3 INVx1_ASAP7_75t_L
X35L4 vss vdd y35 z35_4 INVx1_ASAP7_75t_L
X35L5 vss vdd y35 z35_5 INVx1_ASAP7_75t_L
X35L6 vss vdd y35 z35_6 INVx1_ASAP7_75t_L
X35L7 vss vdd y35 z35_7 INVx1_ASAP7_75t_L
X35L8 vss vdd y35 z35_8 INVx1_ASAP7_75t_L
C35 y35 0 'wire'

* path 36: AOI22xp5 A1, A2=1 B1=0 B2=1
X36D vss vdd in a36 INVx1_ASAP7_75t_L
X36 vss vdd a36 vdd vdd vss y36 AOI22xp5_ASAP7_75t_L
X36L1 vss vdd y36 z36_1 INVx1_ASAP7_75t_L
X36L2 vss vdd y36 z36_2 INVx1_ASAP7_75t_L
X36L3 vss vdd y36 z36_3 INVx1_ASAP7_75t_L
X36L4 vss vdd y36 z36_4 INVx1_ASAP7_75t_L
X36L5 vss vdd y36 z36_5 INVx1_ASAP7_75t_L
X36L6 vss vdd y36 z36_6 INVx1_ASAP7_75t_L
X36L7 vss vdd y36 z36_7 INVx1_ASAP7_75t_L
X36L8 vss vdd y36 z36_8 INVx1_ASAP7_75t_L
C36 y36 0 'wire'

* path 37: AOI22xp5 A1, A2=1 B1=1 B2=0
X37D vss vdd in a37 INVx1_ASAP7_75t_L
X37 vss vdd a37 vdd vss vdd y37 AOI22xp5_ASAP7_75t_L
X37L1 vss vdd y37 z37_1 INVx1_ASAP7_75t_L
X37L2 vss vdd y37 z37_2 INVx1_ASAP7_75t_L
X37L3 vss vdd y37 z37_3 INVx1_ASAP7_75t_L
X37L4 vss vdd y37 z37_4 INVx1_ASAP7_75t_L
X37L5 vss vdd y37 z37_5 INVx1_ASAP7_75t_L
X37L6 vss vdd y37 z37_6 INVx1_ASAP7_75t_L
X37L7 vss vdd y37 z37_7 INVx1_ASAP7_75t_L
X37L8 vss vdd y37 z37_8 INVx1_ASAP7_75t_L
C37 y37 0 'wire'

* path 38: AOI22xp5 A2, A1=1 B1=0 B2=0
X38D vss vdd in a38 INVx1_ASAP7_75t_L
X38 vss vdd vdd a38 vss vss y38 AOI22xp5_ASAP7_75t_L
X38L1 vss vdd y38 z38_1 INVx1_ASAP7_75t_L
X38L2 vss vdd y38 z38_2 INVx1_ASAP7_75t_L
X38L3 vss vdd y38 z38_3 INVx1_ASAP7_75t_L
X38L4 vss vdd y38 z38_4 INVx1_ASAP7_75t_L
X38L5 vss vdd y38 z38_5 INVx1_ASAP7_75t_L
X38L6 vss vdd y38 z38_6 INVx1_ASAP7_75t_L
X38L7 vss vdd y38 z38_7 INVx1_ASAP7_75t_L
X38L8 vss vdd y38 z38_8 INVx1_ASAP7_75t_L
C38 y38 0 'wire'

* path 39: AOI22xp5 A2, A1=1 B1=0 B2=1
X39D vss vdd in a39 INVx1_ASAP7_75t_L
X39 vss vdd vdd a39 vdd vss y39 AOI22xp5_ASAP7_75t_L
X39L1 vss vdd y39 z39_1 INVx1_ASAP7_75t_L
X39L2 vss vdd y39 z39_2 INVx1_ASAP7_75t_L
X39L3 vss vdd y39 z39_3 INVx1_ASAP7_75t_L
X39L4 vss vdd y39 z39_4 INVx1_ASAP7_75t_L
X39L5 vss vdd y39 z39_5 INVx1_ASAP7_75t_L
X39L6 vss vdd y39 z39_6 INVx1_ASAP7_75t_L
X39L7 vss vdd y39 z39_7 INVx1_ASAP7_75t_L
X39L8 vss vdd y39 z39_8 INVx1_ASAP7_75t_L
C39 y39 0 'wire'

* path 40: AOI22xp5 A2, A1=1 B1=1 B2=0
X40D vss vdd in a40 INVx1_ASAP7_75t_L
X40 vss vdd vdd a40 vss vdd y40 AOI22xp5_ASAP7_75t_L
X40L1 vss vdd y40 z40_1 INVx1_ASAP7_75t_L
X40L2 vss vdd y40 z40_2 INVx1_ASAP7_75t_L
X40L3 vss vdd y40 z40_3 INVx1_ASAP7_75t_L
X40L4 vss vdd y40 z40_4 INVx1_ASAP7_75t_L
X40L5 vss vdd y40 z40_5 INVx1_ASAP7_75t_L
X40L6 vss vdd y40 z40_6 INVx1_ASAP7_75t_L
X40L7 vss vdd y40 z40_7 INVx1_ASAP7_75t_L
X40L8 vss vdd y40 z40_8 INVx1_ASAP7_75t_L
C40 y40 0 'wire'

* path 41: AOI22xp5 B1, A1=0 A2=0 B2=1
X41D vss vdd in a41 INVx1_ASAP7_75t_L
X41 vss vdd vss vss vdd a41 y41 AOI22xp5_ASAP7_75t_L
X41L1 vss vdd y41 z41_1 INVx1_ASAP7_75t_L
X41L2 vss vdd y41 z41_2 INVx1_ASAP7_75t_L
X41L3 vss vdd y41 z41_3 INVx1_ASAP7_75t_L
X41L4 vss vdd y41 z41_4 INVx1_ASAP7_75t_L
X41L5 vss vdd y41 z41_5 INVx1_ASAP7_75t_L
X41L6 vss vdd y41 z41_6 INVx1_ASAP7_75t_L
X41L7 vss vdd y41 z41_7 INVx1_ASAP7_75t_L
X41L8 vss vdd y41 z41_8 INVx1_ASAP7_75t_L
C41 y41 0 'wire'

* path 42: AOI22xp5 B1, A1=0 A2=1 B2=1
X42D vss vdd in a42 INVx1_ASAP7_75t_L
X42 vss vdd vss vdd vdd a42 y42 AOI22xp5_ASAP7_75t_L
X42L1 vss vdd y42 z42_1 INVx1_ASAP7_75t_L
X42L2 vss vdd y42 z42_2 INVx1_ASAP7_75t_L
X42L3 vss vdd y42 z42_3 INVx1_ASAP7_75t_L
X42L4 vss vdd y42 z42_4 INVx1_ASAP7_75t_L
X42L5 vss vdd y42 z42_5 INVx1_ASAP7_75t_L
X42L6 vss vdd y42 z42_6 INVx1_ASAP7_75t_L
X42L7 vss vdd y42 z42_7 INVx1_ASAP7_75t_L
X42L8 vss vdd y42 z42_8 INVx1_ASAP7_75t_L
C42 y42 0 'wire'

* path 43: AOI22xp5 B1, A1=1 A2=0 B2=1
X43D vss vdd in a43 INVx1_ASAP7_75t_L
X43 vss vdd vdd vss vdd a43 y43 AOI22xp5_ASAP7_75t_L
X43L1 vss vdd y43 z43_1 INVx1_ASAP7_75t_L
X43L2 vss vdd y43 z43_2 INVx1_ASAP7_75t_L
X43L3 vss vdd y43 z43_3 INVx1_ASAP7_75t_L
X43L4 vss vdd y43 z43_4 INVx1_ASAP7_75t_L
X43L5 vss vdd y43 z43_5 INVx1_ASAP7_75t_L
X43L6 vss vdd y43 z43_6 INVx1_ASAP7_75t_L
X43L7 vss vdd y43 z43_7 INVx1_ASAP7_75t_L
X43L8 vss vdd y43 z43_8 INVx1_ASAP7_75t_L
C43 y43 0 'wire'

* path 44: AOI22xp5 B2, A1=0 A2=0 B1=1
X44D vss vdd in a44 INVx1_ASAP7_75t_L
X44 vss vdd vss vss a44 vdd y44 AOI22xp5_ASAP7_75t_L
X44L1 vss vdd y44 z44_1 INVx1_ASAP7_75t_L
X44L2 vss vdd y44 z44_2 INVx1_ASAP7_75t_L
X44L3 vss vdd y44 z44_3 INVx1_ASAP7_75t_L
X44L4 vss vdd y44 z44_4 INVx1_ASAP7_75t_L
X44L5 vss vdd y44 z44_5 INVx1_ASAP7_75t_L
X44L6 vss vdd y44 z44_6 INVx1_ASAP7_75t_L
X44L7 vss vdd y44 z44_7 INVx1_ASAP7_75t_L
X44L8 vss vdd y44 z44_8 INVx1_ASAP7_75t_L
C44 y44 0 'wire'

* path 45: AOI22xp5 B2, A1=0 A2=1 B1=1
X45D vss vdd in a45 INVx1_ASAP7_75t_L
X45 vss vdd vss vdd a45 vdd y45 AOI22xp5_ASAP7_75t_L
X45L1 vss vdd y45 z45_1 INVx1_ASAP7_75t_L
X45L2 vss vdd y45 z45_2 INVx1_ASAP7_75t_L
X45L3 vss vdd y45 z45_3 INVx1_ASAP7_75t_L
X45L4 vss vdd y45 z45_4 INVx1_ASAP7_75t_L
X45L5 vss vdd y45 z45_5 INVx1_ASAP7_75t_L
X45L6 vss vdd y45 z45_6 INVx1_ASAP7_75t_L
X45L7 vss vdd y45 z45_7 INVx1_ASAP7_75t_L
X45L8 vss vdd y45 z45_8 INVx1_ASAP7_75t_L
C45 y45 0 'wire'

* path 46: AOI22xp5 B2, A1=1 A2=0 B1=1
X46D vss vdd in a46 INVx1_ASAP7_75t_L
X46 vss vdd vdd vss a46 vdd y46 AOI22xp5_ASAP7_75t_L
X46L1 vss vdd y46 z46_1 INVx1_ASAP7_75t_L
X46L2 vss vdd y46 z46_2 INVx1_ASAP7_75t_L
X46L3 vss vdd y46 z46_3 INVx1_ASAP7_75t_L
X46L4 vss vdd y46 z46_4 INVx1_ASAP7_75t_L
X46L5 vss vdd y46 z46_5 INVx1_ASAP7_75t_L
X46L6 vss vdd y46 z46_6 INVx1_ASAP7_75t_L
X46L7 vss vdd y46 z46_7 INVx1_ASAP7_75t_L
X46L8 vss vdd y46 z46_8 INVx1_ASAP7_75t_L
C46 y46 0 'wire'

* path 47: OAI21xp5 A1, A2=0 B=1
X47D vss vdd in a47 INVx1_ASAP7_75t_L
X47 a47 vss vdd vss vdd y47 OAI21xp5_ASAP7_75t_L
X47L1 vss vdd y47 z47_1 INVx1_ASAP7_75t_L
X47L2 vss vdd y47 z47_2 INVx1_ASAP7_75t_L
X47L3 vss vdd y47 z47_3 INVx1_ASAP7_75t_L
X47L4 vss vdd y47 z47_4 INVx1_ASAP7_75t_L
X47L5 vss vdd y47 z47_5 INVx1_ASAP7_75t_L
X47L6 vss vdd y47 z47_6 INVx1_ASAP7_75t_L
X47L7 vss vdd y47 z47_7 INVx1_ASAP7_75t_L
X47L8 vss vdd y47 z47_8 INVx1_ASAP7_75t_L
C47 y47 0 'wire'

* path 48: OAI21xp5 A2, A1=0 B=1
X48D vss vdd in a48 INVx1_ASAP7_75t_L
X48 vss vss vdd a48 vdd y48 OAI21xp5_ASAP7_75t_L
X48L1 vss vdd y48 z48_1 INVx1_ASAP7_75t_L
X48L2 vss vdd y48 z48_2 INVx1_ASAP7_75t_L
X48L3 vss vdd y48 z48_3 INVx1_ASAP7_75t_L
X48L4 vss vdd y48 z48_4 INVx1_ASAP7_75t_L
X48L5 vss vdd y48 z48_5 INVx1_ASAP7_75t_L
X48L6 vss vdd y48 z48_6 INVx1_ASAP7_75t_L
X48L7 vss vdd y48 z48_7 INVx1_ASAP7_75t_L
X48L8 vss vdd y48 z48_8 INVx1_ASAP7_75t_L
C48 y48 0 'wire'

* path 49: OAI21xp5 B, A1=0 A2=1
X49D vss vdd in a49 INVx1_ASAP7_75t_L
X49 vss vss vdd vdd a49 y49 OAI21xp5_ASAP7_75t_L
X49L1 vss vdd y49 z49_1 INVx1_ASAP7_75t_L
X49L2 vss vdd y49 z49_2 INVx1_ASAP7_75t_L
X49L3 vss vdd y49 z49_3 INVx1_ASAP7_75t_L
X49L4 vss vdd y49 z49_4 INVx1_ASAP7_75t_L
X49L5 vss vdd y49 z49_5 INVx1_ASAP7_75t_L
X49L6 vss vdd y49 z49_6 INVx1_ASAP7_75t_L
X49L7 vss vdd y49 z49_7 INVx1_ASAP7_75t_L
X49L8 vss vdd y49 z49_8 INVx1_ASAP7_75t_L
C49 y49 0 'wire'

* path 50: OAI21xp5 B, A1=1 A2=0
X50D vss vdd in a50 INVx1_ASAP7_75t_L
X50 vdd vss vdd vss a50 y50 OAI21xp5_ASAP7_75t_L
X50L1 vss vdd y50 z50_1 INVx1_ASAP7_75t_L
X50L2 vss vdd y50 z50_2 INVx1_ASAP7_75t_L
X50L3 vss vdd y50 z50_3 INVx1_ASAP7_75t_L
X50L4 vss vdd y50 z50_4 INVx1_ASAP7_75t_L
X50L5 vss vdd y50 z50_5 INVx1_ASAP7_75t_L
X50L6 vss vdd y50 z50_6 INVx1_ASAP7_75t_L
X50L7 vss vdd y50 z50_7 INVx1_ASAP7_75t_L
X50L8 vss vdd y50 z50_8 INVx1_ASAP7_75t_L
C50 y50 0 'wire'

* path 51: OAI21xp5 B, A1=1 A2=1
X51D vss vdd in a51 INVx1_ASAP7_75t_L
X51 vdd vss vdd vdd a51 y51 OAI21xp5_ASAP7_75t_L
X51L1 vss vdd y51 z51_1 INVx1_ASAP7_75t_L
X51L2 vss vdd y51 z51_2 INVx1_ASAP7_75t_L
X51L3 vss vdd y51 z51_3 INVx1_ASAP7_75t_L
X51L4 vss vdd y51 z51_4 INVx1_ASAP7_75t_L
X51L5 vss vdd y51 z51_5 INVx1_ASAP7_75t_L
X51L6 vss vdd y51 z51_6 INVx1_ASAP7_75t_L
X51L7 vss vdd y51 z51_7 INVx1_ASAP7_75t_L
X51L8 vss vdd y51 z51_8 INVx1_ASAP7_75t_L
C51 y51 0 'wire'

* path 52: MAJIxp5 A, B=0 C=1
X52D vss vdd in a52 INVx1_ASAP7_75t_L
X52 vss vdd vss vdd a52 y52 MAJIxp5_ASAP7_75t_L
X52L1 vss vdd y52 z52_1 INVx1_ASAP7_75t_L
X52L2 vss vdd y52 z52_2 INVx1_ASAP7_75t_L
X52L3 vss vdd y52 z52_3 INVx1_ASAP7_75t_L
X52L4 vss vdd y52 z52_4 INVx1_ASAP7_75t_L
X52L5 vss vdd y52 z52_5 INVx1_ASAP7_75t_L
X52L6 vss vdd y52 z52_6 INVx1_ASAP7_75t_L
X52L7 vss vdd y52 z52_7 INVx1_ASAP7_75t_L
X52L8 vss vdd y52 z52_8 INVx1_ASAP7_75t_L
C52 y52 0 'wire'

* path 53: MAJIxp5 A, B=1 C=0
X53D vss vdd in a53 INVx1_ASAP7_75t_L
X53 vss vdd vdd vss a53 y53 MAJIxp5_ASAP7_75t_L
X53L1 vss vdd y53 z53_1 INVx1_ASAP7_75t_L
X53L2 vss vdd y53 z53_2 INVx1_ASAP7_75t_L
X53L3 vss vdd y53 z53_3 INVx1_ASAP7_75t_L
X53L4 vss vdd y53 z53_4 INVx1_ASAP7_75t_L
X53L5 vss vdd y53 z53_5 INVx1_ASAP7_75t_L
X53L6 vss vdd y53 z53_6 INVx1_ASAP7_75t_L
X53L7 vss vdd y53 z53_7 INVx1_ASAP7_75t_L
X53L8 vss vdd y53 z53_8 INVx1_ASAP7_75t_L
C53 y53 0 'wire'

* path 54: MAJIxp5 B, A=0 C=1
X54D vss vdd in a54 INVx1_ASAP7_75t_L
X54 vss vdd a54 vdd vss y54 MAJIxp5_ASAP7_75t_L
X54L1 vss vdd y54 z54_1 INVx1_ASAP7_75t_L
X54L2 vss vdd y54 z54_2 INVx1_ASAP7_75t_L
X54L3 vss vdd y54 z54_3 INVx1_ASAP7_75t_L
X54L4 vss vdd y54 z54_4 INVx1_ASAP7_75t_L
X54L5 vss vdd y54 z54_5 INVx1_ASAP7_75t_L
X54L6 vss vdd y54 z54_6 INVx1_ASAP7_75t_L
X54L7 vss vdd y54 z54_7 INVx1_ASAP7_75t_L
X54L8 vss vdd y54 z54_8 INVx1_ASAP7_75t_L
C54 y54 0 'wire'

* path 55: MAJIxp5 B, A=1 C=0
X55D vss vdd in a55 INVx1_ASAP7_75t_L
X55 vss vdd a55 vss vdd y55 MAJIxp5_ASAP7_75t_L
X55L1 vss vdd y55 z55_1 INVx1_ASAP7_75t_L
X55L2 vss vdd y55 z55_2 INVx1_ASAP7_75t_L
X55L3 vss vdd y55 z55_3 INVx1_ASAP7_75t_L
X55L4 vss vdd y55 z55_4 INVx1_ASAP7_75t_L
X55L5 vss vdd y55 z55_5 INVx1_ASAP7_75t_L
X55L6 vss vdd y55 z55_6 INVx1_ASAP7_75t_L
X55L7 vss vdd y55 z55_7 INVx1_ASAP7_75t_L
X55L8 vss vdd y55 z55_8 INVx1_ASAP7_75t_L
C55 y55 0 'wire'

* path 56: MAJIxp5 C, A=0 B=1
X56D vss vdd in a56 INVx1_ASAP7_75t_L
X56 vss vdd vdd a56 vss y56 MAJIxp5_ASAP7_75t_L
X56L1 vss vdd y56 z56_1 INVx1_ASAP7_75t_L
X56L2 vss vdd y56 z56_2 INVx1_ASAP7_75t_L
X56L3 vss vdd y56 z56_3 INVx1_ASAP7_75t_L
X56L4 vss vdd y56 z56_4 INVx1_ASAP7_75t_L
X56L5 vss vdd y56 z56_5 INVx1_ASAP7_75t_L
X56L6 vss vdd y56 z56_6 INVx1_ASAP7_75t_L
X56L7 vss vdd y56 z56_7 INVx1_ASAP7_75t_L
X56L8 vss vdd y56 z56_8 INVx1_ASAP7_75t_L
C56 y56 0 'wire'

* path 57: MAJIxp5 C, A=1 B=0
X57D vss vdd in a57 INVx1_ASAP7_75t_L
X57 vss vdd vss a57 vdd y57 MAJIxp5_ASAP7_75t_L
X57L1 vss vdd y57 z57_1 INVx1_ASAP7_75t_L
X57L2 vss vdd y57 z57_2 INVx1_ASAP7_75t_L
X57L3 vss vdd y57 z57_3 INVx1_ASAP7_75t_L
X57L4 vss vdd y57 z57_4 INVx1_ASAP7_75t_L
X57L5 vss vdd y57 z57_5 INVx1_ASAP7_75t_L
X57L6 vss vdd y57 z57_6 INVx1_ASAP7_75t_L
X57L7 vss vdd y57 z57_7 INVx1_ASAP7_75t_L
X57L8 vss vdd y57 z57_8 INVx1_ASAP7_75t_L
C57 y57 0 'wire'

* path 58: XNOR2xp5 A when B, B=1
X58D vss vdd in a58 INVx1_ASAP7_75t_L
X58 vss vdd a58 vdd y58 XNOR2xp5_ASAP7_75t_L
X58L1 vss vdd y58 z58_1 INVx1_ASAP7_75t_L
X58L2 vss vdd y58 z58_2 INVx1_ASAP7_75t_L
X58L3 vss vdd y58 z58_3 INVx1_ASAP7_75t_L
X58L4 vss vdd y58 z58_4 INVx1_ASAP7_75t_L
X58L5 vss vdd y58 z58_5 INVx1_ASAP7_75t_L
X58L6 vss vdd y58 z58_6 INVx1_ASAP7_75t_L
X58L7 vss vdd y58 z58_7 INVx1_ASAP7_75t_L
X58L8 vss vdd y58 z58_8 INVx1_ASAP7_75t_L
C58 y58 0 'wire'

* path 59: XNOR2xp5 A when !B, B=0
X59D vss vdd in a59 INVx1_ASAP7_75t_L
X59 vss vdd a59 vss y59 XNOR2xp5_ASAP7_75t_L
X59L1 vss vdd y59 z59_1 INVx1_ASAP7_75t_L
X59L2 vss vdd y59 z59_2 INVx1_ASAP7_75t_L
X59L3 vss vdd y59 z59_3 INVx1_ASAP7_75t_L
X59L4 vss vdd y59 z59_4 INVx1_ASAP7_75t_L
X59L5 vss vdd y59 z59_5 INVx1_ASAP7_75t_L
X59L6 vss vdd y59 z59_6 INVx1_ASAP7_75t_L
X59L7 vss vdd y59 z59_7 INVx1_ASAP7_75t_L
X59L8 vss vdd y59 z59_8 INVx1_ASAP7_75t_L
C59 y59 0 'wire'

* path 60: XNOR2xp5 B when A, A=1
X60D vss vdd in a60 INVx1_ASAP7_75t_L
X60 vss vdd vdd a60 y60 XNOR2xp5_ASAP7_75t_L
X60L1 vss vdd y60 z60_1 INVx1_ASAP7_75t_L
X60L2 vss vdd y60 z60_2 INVx1_ASAP7_75t_L
X60L3 vss vdd y60 z60_3 INVx1_ASAP7_75t_L
X60L4 vss vdd y60 z60_4 INVx1_ASAP7_75t_L
X60L5 vss vdd y60 z60_5 INVx1_ASAP7_75t_L
X60L6 vss vdd y60 z60_6 INVx1_ASAP7_75t_L
X60L7 vss vdd y60 z60_7 INVx1_ASAP7_75t_L
X60L8 vss vdd y60 z60_8 INVx1_ASAP7_75t_L
C60 y60 0 'wire'

* path 61: XNOR2xp5 B when !A, A=0
X61D vss vdd in a61 INVx1_ASAP7_75t_L
X61 vss vdd vss a61 y61 XNOR2xp5_ASAP7_75t_L
X61L1 vss vdd y61 z61_1 INVx1_ASAP7_75t_L
X61L2 vss vdd y61 z61_2 INVx1_ASAP7_75t_L
X61L3 vss vdd y61 z61_3 INVx1_ASAP7_75t_L
X61L4 vss vdd y61 z61_4 INVx1_ASAP7_75t_L
X61L5 vss vdd y61 z61_5 INVx1_ASAP7_75t_L
X61L6 vss vdd y61 z61_6 INVx1_ASAP7_75t_L
X61L7 vss vdd y61 z61_7 INVx1_ASAP7_75t_L
X61L8 vss vdd y61 z61_8 INVx1_ASAP7_75t_L
C61 y61 0 'wire'

* path 62: NAND3xp33 A, B=1 C=1
X62D vss vdd in a62 INVx1_ASAP7_75t_L
X62 vss vdd a62 vdd vdd y62 NAND3xp33_ASAP7_75t_L
X62L1 vss vdd y62 z62_1 INVx1_ASAP7_75t_L
X62L2 vss vdd y62 z62_2 INVx1_ASAP7_75t_L
X62L3 vss vdd y62 z62_3 INVx1_ASAP7_75t_L
X62L4 vss vdd y62 z62_4 INVx1_ASAP7_75t_L
X62L5 vss vdd y62 z62_5 INVx1_ASAP7_75t_L
X62L6 vss vdd y62 z62_6 INVx1_ASAP7_75t_L
X62L7 vss vdd y62 z62_7 INVx1_ASAP7_75t_L
X62L8 vss vdd y62 z62_8 INVx1_ASAP7_75t_L
C62 y62 0 'wire'

* path 63: NAND3xp33 B, A=1 C=1
X63D vss vdd in a63 INVx1_ASAP7_75t_L
X63 vss vdd vdd a63 vdd y63 NAND3xp33_ASAP7_75t_L
X63L1 vss vdd y63 z63_1 INVx1_ASAP7_75t_L
X63L2 vss vdd y63 z63_2 INVx1_ASAP7_75t_L
X63L3 vss vdd y63 z63_3 INVx1_ASAP7_75t_L
X63L4 vss vdd y63 z63_4 INVx1_ASAP7_75t_L
X63L5 vss vdd y63 z63_5 INVx1_ASAP7_75t_L
X63L6 vss vdd y63 z63_6 INVx1_ASAP7_75t_L
X63L7 vss vdd y63 z63_7 INVx1_ASAP7_75t_L
X63L8 vss vdd y63 z63_8 INVx1_ASAP7_75t_L
C63 y63 0 'wire'

* path 64: NAND3xp33 C, A=1 B=1
X64D vss vdd in a64 INVx1_ASAP7_75t_L
X64 vss vdd vdd vdd a64 y64 NAND3xp33_ASAP7_75t_L
X64L1 vss vdd y64 z64_1 INVx1_ASAP7_75t_L
X64L2 vss vdd y64 z64_2 INVx1_ASAP7_75t_L
X64L3 vss vdd y64 z64_3 INVx1_ASAP7_75t_L
X64L4 vss vdd y64 z64_4 INVx1_ASAP7_75t_L
X64L5 vss vdd y64 z64_5 INVx1_ASAP7_75t_L
X64L6 vss vdd y64 z64_6 INVx1_ASAP7_75t_L
X64L7 vss vdd y64 z64_7 INVx1_ASAP7_75t_L
X64L8 vss vdd y64 z64_8 INVx1_ASAP7_75t_L
C64 y64 0 'wire'

* path 65: BUFx8 A, -
X65D vss vdd in a65 INVx1_ASAP7_75t_L
X65 vss vdd a65 y65 BUFx8_ASAP7_75t_L
X65L1 vss vdd y65 z65_1 INVx1_ASAP7_75t_L
X65L2 vss vdd y65 z65_2 INVx1_ASAP7_75t_L
X65L3 vss vdd y65 z65_3 INVx1_ASAP7_75t_L
X65L4 vss vdd y65 z65_4 INVx1_ASAP7_75t_L
X65L5 vss vdd y65 z65_5 INVx1_ASAP7_75t_L
X65L6 vss vdd y65 z65_6 INVx1_ASAP7_75t_L
X65L7 vss vdd y65 z65_7 INVx1_ASAP7_75t_L
X65L8 vss vdd y65 z65_8 INVx1_ASAP7_75t_L
X65L9 vss vdd y65 z65_9 INVx1_ASAP7_75t_L
X65L10 vss vdd y65 z65_10 INVx1_ASAP7_75t_L
X65L11 vss vdd y65 z65_11 INVx1_ASAP7_75t_L
X65L12 vss vdd y65 z65_12 INVx1_ASAP7_75t_L
X65L13 vss vdd y65 z65_13 INVx1_ASAP7_75t_L
X65L14 vss vdd y65 z65_14 INVx1_ASAP7_75t_L
X65L15 vss vdd y65 z65_15 INVx1_ASAP7_75t_L
X65L16 vss vdd y65 z65_16 INVx1_ASAP7_75t_L
C65 y65 0 'buffer_wire'

* path 66: INVx1 A, -
X66D vss vdd in a66 INVx1_ASAP7_75t_L
X66 vss vdd a66 y66 INVx1_ASAP7_75t_L
X66L1 vss vdd y66 z66_1 INVx1_ASAP7_75t_L
X66L2 vss vdd y66 z66_2 INVx1_ASAP7_75t_L
X66L3 vss vdd y66 z66_3 INVx1_ASAP7_75t_L
X66L4 vss vdd y66 z66_4 INVx1_ASAP7_75t_L
X66L5 vss vdd y66 z66_5 INVx1_ASAP7_75t_L
X66L6 vss vdd y66 z66_6 INVx1_ASAP7_75t_L
X66L7 vss vdd y66 z66_7 INVx1_ASAP7_75t_L
X66L8 vss vdd y66 z66_8 INVx1_ASAP7_75t_L
C66 y66 0 'wire'

* path 67: NAND2xp5 A, B=1
X67D vss vdd in a67 INVx1_ASAP7_75t_L
X67 vss vdd a67 vdd y67 NAND2xp5_ASAP7_75t_L
X67L1 vss vdd y67 z67_1 INVx1_ASAP7_75t_L
X67L2 vss vdd y67 z67_2 INVx1_ASAP7_75t_L
X67L3 vss vdd y67 z67_3 INVx1_ASAP7_75t_L
X67L4 vss vdd y67 z67_4 INVx1_ASAP7_75t_L
X67L5 vss vdd y67 z67_5 INVx1_ASAP7_75t_L
X67L6 vss vdd y67 z67_6 INVx1_ASAP7_75t_L
X67L7 vss vdd y67 z67_7 INVx1_ASAP7_75t_L
X67L8 vss vdd y67 z67_8 INVx1_ASAP7_75t_L
C67 y67 0 'wire'

* path 68: NAND2xp5 B, A=1
X68D vss vdd in a68 INVx1_ASAP7_75t_L
X68 vss vdd vdd a68 y68 NAND2xp5_ASAP7_75t_L
X68L1 vss vdd y68 z68_1 INVx1_ASAP7_75t_L
X68L2 vss vdd y68 z68_2 INVx1_ASAP7_75t_L
X68L3 vss vdd y68 z68_3 INVx1_ASAP7_75t_L
X68L4 vss vdd y68 z68_4 INVx1_ASAP7_75t_L
X68L5 vss vdd y68 z68_5 INVx1_ASAP7_75t_L
X68L6 vss vdd y68 z68_6 INVx1_ASAP7_75t_L
X68L7 vss vdd y68 z68_7 INVx1_ASAP7_75t_L
X68L8 vss vdd y68 z68_8 INVx1_ASAP7_75t_L
C68 y68 0 'wire'

.control
tran 1p 920p 0 1p
let half = v(vdd)[0] / 2
meas tran path35_rise trig v(in) val=$&half rise=1 targ v(y35) val=$&half rise=1
meas tran path35_fall trig v(in) val=$&half fall=1 targ v(y35) val=$&half fall=1
meas tran path35_before_rise find v(y35) at=20p
meas tran path35_before_fall find v(y35) at=470p
meas tran path35_end find v(y35) at=919.9p
meas tran path36_rise trig v(in) val=$&half rise=1 targ v(y36) val=$&half rise=1
meas tran path36_fall trig v(in) val=$&half fall=1 targ v(y36) val=$&half fall=1
meas tran path36_before_rise find v(y36) at=20p
meas tran path36_before_fall find v(y36) at=470p
meas tran path36_end find v(y36) at=919.9p
meas tran path37_rise trig v(in) val=$&half rise=1 targ v(y37) val=$&half rise=1
meas tran path37_fall trig v(in) val=$&half fall=1 targ v(y37) val=$&half fall=1
meas tran path37_before_rise find v(y37) at=20p
meas tran path37_before_fall find v(y37) at=470p
meas tran path37_end find v(y37) at=919.9p
meas tran path38_rise trig v(in) val=$&half rise=1 targ v(y38) val=$&half rise=1
meas tran path38_fall trig v(in) val=$&half fall=1 targ v(y38) val=$&half fall=1
meas tran path38_before_rise find v(y38) at=20p
meas tran path38_before_fall find v(y38) at=470p
meas tran path38_end find v(y38) at=919.9p
meas tran path39_rise trig v(in) val=$&half rise=1 targ v(y39) val=$&half rise=1
meas tran path39_fall trig v(in) val=$&half fall=1 targ v(y39) val=$&half fall=1
meas tran path39_before_rise find v(y39) at=20p
meas tran path39_before_fall find v(y39) at=470p
meas tran path39_end find v(y39) at=919.9p
meas tran path40_rise trig v(in) val=$&half rise=1 targ v(y40) val=$&half rise=1
meas tran path40_fall trig v(in) val=$&half fall=1 targ v(y40) val=$&half fall=1
meas tran path40_before_rise find v(y40) at=20p
meas tran path40_before_fall find v(y40) at=470p
meas tran path40_end find v(y40) at=919.9p
meas tran path41_rise trig v(in) val=$&half rise=1 targ v(y41) val=$&half rise=1
meas tran path41_fall trig v(in) val=$&half fall=1 targ v(y41) val=$&half fall=1
meas tran path41_before_rise find v(y41) at=20p
meas tran path41_before_fall find v(y41) at=470p
meas tran path41_end find v(y41) at=919.9p
meas tran path42_rise trig v(in) val=$&half rise=1 targ v(y42) val=$&half rise=1
meas tran path42_fall trig v(in) val=$&half fall=1 targ v(y42) val=$&half fall=1
meas tran path42_before_rise find v(y42) at=20p
meas tran path42_before_fall find v(y42) at=470p
meas tran path42_end find v(y42) at=919.9p
meas tran path43_rise trig v(in) val=$&half rise=1 targ v(y43) val=$&half rise=1
meas tran path43_fall trig v(in) val=$&half fall=1 targ v(y43) val=$&half fall=1
meas tran path43_before_rise find v(y43) at=20p
meas tran path43_before_fall find v(y43) at=470p
meas tran path43_end find v(y43) at=919.9p
meas tran path44_rise trig v(in) val=$&half rise=1 targ v(y44) val=$&half rise=1
meas tran path44_fall trig v(in) val=$&half fall=1 targ v(y44) val=$&half fall=1
meas tran path44_before_rise find v(y44) at=20p
meas tran path44_before_fall find v(y44) at=470p
meas tran path44_end find v(y44) at=919.9p
meas tran path45_rise trig v(in) val=$&half rise=1 targ v(y45) val=$&half rise=1
meas tran path45_fall trig v(in) val=$&half fall=1 targ v(y45) val=$&half fall=1
meas tran path45_before_rise find v(y45) at=20p
meas tran path45_before_fall find v(y45) at=470p
meas tran path45_end find v(y45) at=919.9p
meas tran path46_rise trig v(in) val=$&half rise=1 targ v(y46) val=$&half rise=1
meas tran path46_fall trig v(in) val=$&half fall=1 targ v(y46) val=$&half fall=1
meas tran path46_before_rise find v(y46) at=20p
meas tran path46_before_fall find v(y46) at=470p
meas tran path46_end find v(y46) at=919.9p
meas tran path47_rise trig v(in) val=$&half rise=1 targ v(y47) val=$&half rise=1
meas tran path47_fall trig v(in) val=$&half fall=1 targ v(y47) val=$&half fall=1
meas tran path47_before_rise find v(y47) at=20p
meas tran path47_before_fall find v(y47) at=470p
meas tran path47_end find v(y47) at=919.9p
meas tran path48_rise trig v(in) val=$&half rise=1 targ v(y48) val=$&half rise=1
meas tran path48_fall trig v(in) val=$&half fall=1 targ v(y48) val=$&half fall=1
meas tran path48_before_rise find v(y48) at=20p
meas tran path48_before_fall find v(y48) at=470p
meas tran path48_end find v(y48) at=919.9p
meas tran path49_rise trig v(in) val=$&half rise=1 targ v(y49) val=$&half rise=1
meas tran path49_fall trig v(in) val=$&half fall=1 targ v(y49) val=$&half fall=1
meas tran path49_before_rise find v(y49) at=20p
meas tran path49_before_fall find v(y49) at=470p
meas tran path49_end find v(y49) at=919.9p
meas tran path50_rise trig v(in) val=$&half rise=1 targ v(y50) val=$&half rise=1
meas tran path50_fall trig v(in) val=$&half fall=1 targ v(y50) val=$&half fall=1
meas tran path50_before_rise find v(y50) at=20p
meas tran path50_before_fall find v(y50) at=470p
meas tran path50_end find v(y50) at=919.9p
meas tran path51_rise trig v(in) val=$&half rise=1 targ v(y51) val=$&half rise=1
meas tran path51_fall trig v(in) val=$&half fall=1 targ v(y51) val=$&half fall=1
meas tran path51_before_rise find v(y51) at=20p
meas tran path51_before_fall find v(y51) at=470p
meas tran path51_end find v(y51) at=919.9p
meas tran path52_rise trig v(in) val=$&half rise=1 targ v(y52) val=$&half rise=1
meas tran path52_fall trig v(in) val=$&half fall=1 targ v(y52) val=$&half fall=1
meas tran path52_before_rise find v(y52) at=20p
meas tran path52_before_fall find v(y52) at=470p
meas tran path52_end find v(y52) at=919.9p
meas tran path53_rise trig v(in) val=$&half rise=1 targ v(y53) val=$&half rise=1
meas tran path53_fall trig v(in) val=$&half fall=1 targ v(y53) val=$&half fall=1
meas tran path53_before_rise find v(y53) at=20p
meas tran path53_before_fall find v(y53) at=470p
meas tran path53_end find v(y53) at=919.9p
meas tran path54_rise trig v(in) val=$&half rise=1 targ v(y54) val=$&half rise=1
meas tran path54_fall trig v(in) val=$&half fall=1 targ v(y54) val=$&half fall=1
meas tran path54_before_rise find v(y54) at=20p
meas tran path54_before_fall find v(y54) at=470p
meas tran path54_end find v(y54) at=919.9p
meas tran path55_rise trig v(in) val=$&half rise=1 targ v(y55) val=$&half rise=1
meas tran path55_fall trig v(in) val=$&half fall=1 targ v(y55) val=$&half fall=1
meas tran path55_before_rise find v(y55) at=20p
meas tran path55_before_fall find v(y55) at=470p
meas tran path55_end find v(y55) at=919.9p
meas tran path56_rise trig v(in) val=$&half rise=1 targ v(y56) val=$&half rise=1
meas tran path56_fall trig v(in) val=$&half fall=1 targ v(y56) val=$&half fall=1
meas tran path56_before_rise find v(y56) at=20p
meas tran path56_before_fall find v(y56) at=470p
meas tran path56_end find v(y56) at=919.9p
meas tran path57_rise trig v(in) val=$&half rise=1 targ v(y57) val=$&half rise=1
meas tran path57_fall trig v(in) val=$&half fall=1 targ v(y57) val=$&half fall=1
meas tran path57_before_rise find v(y57) at=20p
meas tran path57_before_fall find v(y57) at=470p
meas tran path57_end find v(y57) at=919.9p
meas tran path58_rise trig v(in) val=$&half rise=1 targ v(y58) val=$&half fall=1
meas tran path58_fall trig v(in) val=$&half fall=1 targ v(y58) val=$&half rise=1
meas tran path58_before_rise find v(y58) at=20p
meas tran path58_before_fall find v(y58) at=470p
meas tran path58_end find v(y58) at=919.9p
meas tran path59_rise trig v(in) val=$&half rise=1 targ v(y59) val=$&half rise=1
meas tran path59_fall trig v(in) val=$&half fall=1 targ v(y59) val=$&half fall=1
meas tran path59_before_rise find v(y59) at=20p
meas tran path59_before_fall find v(y59) at=470p
meas tran path59_end find v(y59) at=919.9p
meas tran path60_rise trig v(in) val=$&half rise=1 targ v(y60) val=$&half fall=1
meas tran path60_fall trig v(in) val=$&half fall=1 targ v(y60) val=$&half rise=1
meas tran path60_before_rise find v(y60) at=20p
meas tran path60_before_fall find v(y60) at=470p
meas tran path60_end find v(y60) at=919.9p
meas tran path61_rise trig v(in) val=$&half rise=1 targ v(y61) val=$&half rise=1
meas tran path61_fall trig v(in) val=$&half fall=1 targ v(y61) val=$&half fall=1
meas tran path61_before_rise find v(y61) at=20p
meas tran path61_before_fall find v(y61) at=470p
meas tran path61_end find v(y61) at=919.9p
meas tran path62_rise trig v(in) val=$&half rise=1 targ v(y62) val=$&half rise=1
meas tran path62_fall trig v(in) val=$&half fall=1 targ v(y62) val=$&half fall=1
meas tran path62_before_rise find v(y62) at=20p
meas tran path62_before_fall find v(y62) at=470p
meas tran path62_end find v(y62) at=919.9p
meas tran path63_rise trig v(in) val=$&half rise=1 targ v(y63) val=$&half rise=1
meas tran path63_fall trig v(in) val=$&half fall=1 targ v(y63) val=$&half fall=1
meas tran path63_before_rise find v(y63) at=20p
meas tran path63_before_fall find v(y63) at=470p
meas tran path63_end find v(y63) at=919.9p
meas tran path64_rise trig v(in) val=$&half rise=1 targ v(y64) val=$&half rise=1
meas tran path64_fall trig v(in) val=$&half fall=1 targ v(y64) val=$&half fall=1
meas tran path64_before_rise find v(y64) at=20p
meas tran path64_before_fall find v(y64) at=470p
meas tran path64_end find v(y64) at=919.9p
meas tran path65_rise trig v(in) val=$&half rise=1 targ v(y65) val=$&half fall=1
meas tran path65_fall trig v(in) val=$&half fall=1 targ v(y65) val=$&half rise=1
meas tran path65_before_rise find v(y65) at=20p
meas tran path65_before_fall find v(y65) at=470p
meas tran path65_end find v(y65) at=919.9p
meas tran path66_rise trig v(in) val=$&half rise=1 targ v(y66) val=$&half rise=1
meas tran path66_fall trig v(in) val=$&half fall=1 targ v(y66) val=$&half fall=1
meas tran path66_before_rise find v(y66) at=20p
meas tran path66_before_fall find v(y66) at=470p
meas tran path66_end find v(y66) at=919.9p
meas tran path67_rise trig v(in) val=$&half rise=1 targ v(y67) val=$&half rise=1
meas tran path67_fall trig v(in) val=$&half fall=1 targ v(y67) val=$&half fall=1
meas tran path67_before_rise find v(y67) at=20p
meas tran path67_before_fall find v(y67) at=470p
meas tran path67_end find v(y67) at=919.9p
meas tran path68_rise trig v(in) val=$&half rise=1 targ v(y68) val=$&half rise=1
meas tran path68_fall trig v(in) val=$&half fall=1 targ v(y68) val=$&half fall=1
meas tran path68_before_rise find v(y68) at=20p
meas tran path68_before_fall find v(y68) at=470p
meas tran path68_end find v(y68) at=919.9p
.endc
.end
