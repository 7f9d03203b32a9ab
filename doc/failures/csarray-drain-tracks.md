# Array placement out of drain tracks

**Symptom.** The first placement of the drawn array stopped with "no place
for a pair of RS within 16 tracks a column" (tools/draw_csarray.py).

**Cause.** Each column routes its drain nets on at most 16 Metal2 tracks over
its 6 um devices. With a 9 um column pitch and a 2.6 um row pitch, the 16 grid
pairs nearest the centre all fell in the centre column and its two
neighbours, and each of those pairs carries two nets (UkT3 and the odd UkS
unit). Those columns filled their tracks before the remaining pairs were
dealt.

**Fix.** At most five of the near-centre pairs go to one column pair, which
moves the farthest UkT3 unit from 16 to 27 um off the centre and its UkS
centroid 1.8 um off. Among equally spread places the dealing takes the one
that adds no net to a column. The fullest columns now use all 16 tracks.
