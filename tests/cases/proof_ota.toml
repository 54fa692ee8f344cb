# An [ota1] table drawn by hand, for the proof's table reader. Widths are the total of all fingers, in um.

[ota1]
ibias_ua = 10.0

[ota1.bias]
w = 8.0
l = 2.0
ng = 2

[ota1.tail]
w = 16.0
l = 2.0
ng = 4

[ota1.pair]
w = 8.0
l = 2.0
ng = 1
units = 2

[ota1.load]
w = 11.5
l = 4.0
ng = 3

[ota1.load_trim]
w = 8.0
l = 1.0
ng = 1

[ota1.pbias]
w = 10.0
l = 4.0
ng = 2

[ota1.pbias_sink]
w = 4.0
l = 2.0
ng = 1

[ota1.second]
w = 40.0
l = 0.5
ng = 8

[ota1.sink]
w = 40.0
l = 2.0
ng = 10

[ota1.cmfb_pair]
w = 4.0
l = 1.0
ng = 1

[ota1.cmfb_tail]
w = 4.0
l = 2.0
ng = 1

[ota1.cmfb_load]
w = 12.0
l = 1.0
ng = 1

[ota1.miller]
w = 14.0
l = 14.0

[ota1.nulling]
w = 0.5
l = 8.0
