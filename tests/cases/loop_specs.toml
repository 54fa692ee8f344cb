# Edits of design/spec.toml for the loop command, each a list of [old, new] text pairs. Each bad
# case must fail with a message that holds its field, and each good case must run.

[[bad]]
name = "order 0"
edits = [["order = 2", "order = 0"]]
field = "order"

[[bad]]
name = "order 7"
edits = [["order = 2", "order = 7"]]
field = "order"

[[bad]]
name = "order not an integer"
edits = [["order = 2", "order = 2.5"]]
field = "order"

[[bad]]
name = "order missing"
edits = [["order = 2\n", ""]]
field = "order"

[[bad]]
name = "OSR 3.2"
edits = [["bw_hz = 250e3", "bw_hz = 5e6"]]
field = "bw_hz"

[[bad]]
name = "BW at fs/2"
edits = [["bw_hz = 250e3", "bw_hz = 16e6"]]
field = "bw_hz"

[[bad]]
name = "BW above fs/2"
edits = [["bw_hz = 250e3", "bw_hz = 20e6"]]
field = "bw_hz"

[[bad]]
name = "fs not a number"
edits = [["fs_hz = 32e6", 'fs_hz = "fast"']]
field = "fs_hz"

[[bad]]
name = "unknown kit"
edits = [['kit = "ihp-sg13g2"', 'kit = "nokit"']]
field = "kit"

[[bad]]
name = "unknown zero placement"
edits = [['ntf_zeros = "dc"', 'ntf_zeros = "middle"']]
field = "ntf_zeros"

[[bad]]
name = "unknown STF"
edits = [['stf = "filtering"', 'stf = "flat"']]
field = "stf"

[[bad]]
name = "ELD of a whole period"
edits = [["eld_fraction = 0.5", "eld_fraction = 1.0"]]
field = "eld_fraction"

[[bad]]
name = "negative ELD"
edits = [["eld_fraction = 0.5", "eld_fraction = -0.1"]]
field = "eld_fraction"

[[bad]]
name = "NTF bound below 1"
edits = [["order = 2", "order = 2\nntf_max_gain = 0.9"]]
field = "ntf_max_gain"

[[bad]]
name = "NTF bound out of reach at OSR 4"
edits = [
    ["order = 2", "order = 6\nntf_max_gain = 1.5"],
    ["bw_hz = 250e3", "bw_hz = 4e6"],
    ['ntf_zeros = "dc"', 'ntf_zeros = "optimal"'],
]
field = "ntf_max_gain"

[[bad]]
name = "input resistor of 0 Ohm"
edits = [["rin_ohm = 100e3", "rin_ohm = 0"]]
field = "rin_ohm"

[[bad]]
name = "garbled file"
edits = [["order = 2", "order = [2"]]
field = "TOML"

[[good]]
name = "order 4, optimised zeros, Lee bound 1.5"
edits = [
    ["order = 2", "order = 4\nntf_max_gain = 1.5"],
    ['ntf_zeros = "dc"', 'ntf_zeros = "optimal"'],
]
order = 4
bound = 1.5
