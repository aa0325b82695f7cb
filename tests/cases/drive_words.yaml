# Catalogue with a drive written as a word
cells:
  rlg12t__inv_4:
    family: inverter
    drive: four
    inputs: ["A"]
    outputs: ["Y"]
    function: {"Y": "!A"}
    batch: 1
    built: true
