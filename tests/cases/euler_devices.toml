# Cells whose columns are stated device by device. Devices are [name, gate, net, net].

# Tie cell: a diode-tied NMOS holds n1 low, MP0 lifts n2, MN1 pulls LO down and MP1
# drives HI from LO. MN1 and MP1 share a column with the poly cut between the bands.
[tie]
nmos = [["MN0", "n1", "n1", "VSS"], ["MN1", "n2", "LO", "VSS"]]
pmos = [["MP0", "n1", "n2", "VDD"], ["MP1", "LO", "HI", "VDD"]]
columns = [["MN0", "MP0"], ["MN1", "MP1"]]

# The latch's input and feedback clocked inverters driving qint, in the kit's net names,
# with the clock devices next to the rails.
[clocked_pair]
nmos = [["MN3", "GATE_BB", "VSS", "n7"], ["MN4", "Db", "n7", "qint"],
        ["MN6", "qint_b", "qint", "n9"], ["MN5", "GATE_B", "n9", "VSS"]]
pmos = [["MP4", "GATE_B", "VDD", "n4"], ["MP3", "Db", "n4", "qint"],
        ["MP5", "qint_b", "qint", "n8"], ["MP6", "GATE_BB", "n8", "VDD"]]
columns = [["MN3", "MP4"], ["MN4", "MP3"], ["MN6", "MP5"], ["MN5", "MP6"]]
