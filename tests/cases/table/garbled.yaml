kit:
  name: ihp-sg13g2
  layers: [1, 0
    Activ: {
