# Catalogue entry without a family
cells:
  rlg12t__inv_4:
    drive: 4
    inputs: ["A"]
    outputs: ["Y"]
    function: {"Y": "!A"}
    batch: 1
    built: true
