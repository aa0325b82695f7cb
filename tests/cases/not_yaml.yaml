# Catalogue cut off inside a mapping
cells:
  rlg12t__inv_4: {family: inverter, drive: 4
