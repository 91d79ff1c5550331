# Wide single fingers in the bias mirrors

A mirror device drawn as one 20 um finger carried 13% more current than the same width as two 10 um fingers, and a 400 um single finger gave a current far from its multi-finger equivalent. The kit's models are not trustworthy for very wide single fingers.

Fix: every wide device in `hoot_bias` uses `ng` so that each finger is 10 um or less.
