[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 40
unit = "dB"
cell = "amp"

[[spec]]
name = "current"
figure = "dc.idd_ua"
max = 100
unit = "uA"
cell = "amp"
stretch = true

[[spec]]
name = "offset"
figure = "dc.offset_mv"
max = 5
unit = "mV"
cell = "amp"
samples = 3

[[spec]]
name = "bias"
figure = "dc.bias_v"
min = 0.25
max = 0.35
unit = "V"
cell = "amp"
corners = ["ss"]
reason = "hot only"

[[spec]]
name = "gm"
figure = "dc.gm_ms"
unit = "mS"
cell = "other"

[[spec]]
name = "leak"
figure = "dc.leak_na"
max = 10
unit = "nA"
cell = "hot"
at = {temp = [27, 125]}
