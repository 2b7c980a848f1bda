# ota_fc: fold-node pole at 0.33 mA

Symptom: with a 0.24 mA tail, 41 uA cascode branches and a 960u pair, the receiver configuration had
40 deg of phase margin at ff_cold (130 MHz crossover), read by double injection.

Cause: the crossover of the configurations with only Cx on a is about gm/(2 pi 2.3 pF), while the
fold node's pole is the lower cascode's gm over the shield drain, the sink and the cascode source.
Wide pair and shield devices also load the pair's drain node. At a fixed supply current the sinks are
fixed, and each uA added to the tail is taken half from each branch.

Fix: 0.2 mA tail, 54 uA branches with the cascodes scaled to keep their densities, a 600u pair and
80u shields. The least margin is 57 deg (receiver, ff_cold) and 60 deg at tt. GBW into 4 pF is
70 MHz at tt, below the 100 MHz of the first plan. The settling configurations (z, chain) cross at
40-72 MHz with more than 100 deg.
