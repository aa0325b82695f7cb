# Catalogue whose entry is a bare word
cells:
  rlg12t__inv_4: inverter
