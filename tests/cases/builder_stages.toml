# Cells of several stages that the layout builder must draw into the template. Devices are
# [name, model, drain, gate, source, width]. The widths are test values, not library sizes.

# An enable inverter, a clocked inverter whose clock column pairs EN with ENB across a
# poly cut, and a clear device that stands alone in its column.
[clocked_buffer]
outputs = ["Y"]
inputs = ["A", "EN", "CLR"]

[[clocked_buffer.stage]]
name = "enable"
devices = [["MN0", "nmos", "ENB", "EN", "VSS", 0.3], ["MP0", "pmos", "ENB", "EN", "VDD", 0.4]]
columns = [["MN0", "MP0"]]

[[clocked_buffer.stage]]
name = "clocked"
devices = [["MN1", "nmos", "n1", "EN", "VSS", 0.4], ["MN2", "nmos", "Y", "A", "n1", 0.4],
           ["MP1", "pmos", "p1", "ENB", "VDD", 0.6], ["MP2", "pmos", "Y", "A", "p1", 0.6]]
columns = [["MN1", "MP1"], ["MN2", "MP2"]]

[[clocked_buffer.stage]]
name = "clear"
devices = [["MN3", "nmos", "Y", "CLR", "VSS", 0.3]]
columns = [["MN3", ""]]

# Narrow devices: the clocked inverter's series devices are at Act.a, the enable inverter
# shares its rail nodes with them, and the clear device is 0.20 um. Every contact beside a
# narrow device needs a pad, and the series nodes n1 and p1 stay narrow.
[narrow_clocked_buffer]
outputs = ["Y"]
inputs = ["A", "EN", "CLR"]

[[narrow_clocked_buffer.stage]]
name = "enable"
devices = [["MN0", "nmos", "ENB", "EN", "VSS", 0.3], ["MP0", "pmos", "ENB", "EN", "VDD", 0.4]]
columns = [["MN0", "MP0"]]

[[narrow_clocked_buffer.stage]]
name = "clocked"
devices = [["MN1", "nmos", "n1", "EN", "VSS", 0.15], ["MN2", "nmos", "Y", "A", "n1", 0.15],
           ["MP1", "pmos", "p1", "ENB", "VDD", 0.15], ["MP2", "pmos", "Y", "A", "p1", 0.15]]
columns = [["MN1", "MP1"], ["MN2", "MP2"]]

[[narrow_clocked_buffer.stage]]
name = "clear"
devices = [["MN3", "nmos", "Y", "CLR", "VSS", 0.2]]
columns = [["MN3", ""]]
