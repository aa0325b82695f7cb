# Catalogue entry of a family the generator does not know
cells:
  rlg12t__inv_4:
    family: nand
    drive: 4
    inputs: ["A"]
    outputs: ["Y"]
    function: {"Y": "!A"}
    batch: 1
    built: true
