# The storage latch as a list of stages, in the kit's net names, with the sizes that the
# leakage study recommends. D drives the input clocked inverter, so qint holds !D and Q
# is taken through an inverter from qint. Devices are [name, model, drain, gate, source, width].

[latch]
outputs = ["Q"]
inputs = ["D", "GATE"]

[[latch.stage]]
name = "gate_b"
devices = [["MN0", "nmos", "GATE_B", "GATE", "VSS", 0.3], ["MP0", "pmos", "GATE_B", "GATE", "VDD", 0.3]]
columns = [["MN0", "MP0"]]

[[latch.stage]]
name = "loop"
devices = [["MN2", "nmos", "n1", "GATE_BB", "VSS", 0.3], ["MN3", "nmos", "qint", "D", "n1", 0.3],
           ["MN4", "nmos", "qint", "qint_b", "n2", 0.3], ["MN5", "nmos", "n2", "GATE_B", "VSS", 0.3],
           ["MP2", "pmos", "p1", "GATE_B", "VDD", 0.3], ["MP3", "pmos", "qint", "D", "p1", 0.3],
           ["MP4", "pmos", "qint", "qint_b", "p2", 0.3], ["MP5", "pmos", "p2", "GATE_BB", "VDD", 0.3]]
columns = [["MN2", "MP2"], ["MN3", "MP3"], ["MN4", "MP4"], ["MN5", "MP5"]]

[[latch.stage]]
name = "gate_bb"
devices = [["MN1", "nmos", "GATE_BB", "GATE_B", "VSS", 0.3], ["MP1", "pmos", "GATE_BB", "GATE_B", "VDD", 0.3]]
columns = [["MN1", "MP1"]]

[[latch.stage]]
name = "output"
devices = [["MN6", "nmos", "qint_b", "qint", "VSS", 0.3], ["MP6", "pmos", "qint_b", "qint", "VDD", 0.3],
           ["MN7", "nmos", "Q", "qint", "VSS", 0.3], ["MP7", "pmos", "Q", "qint", "VDD", 0.3]]
columns = [["MN6", "MP6"], ["MN7", "MP7"]]
