# Catalogue entry whose output has no function
cells:
  rlg12t__inv_4:
    family: inverter
    drive: 4
    inputs: ["A"]
    outputs: ["Y"]
    function: {"X": "!A"}
    batch: 1
    built: true
