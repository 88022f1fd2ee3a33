# bias_gen layout: XPOK source left open

The first extraction of the drawn cell (`signoff extract signoff/core.toml bias_gen`) found 21 nets against 20, with one PMOS source alone at (17.38, 18.23), which is XPOK. Its width of 0.15 um makes the PCell draw 0.3 um dog-bone contact heads, and the Metal1 strip over each head ends 20 nm below the head's Activ edge. Our strap to the VIN rail started at that Activ edge, so it never touched the strip. Every strap and stub now starts 0.1 um inside the active, which overlaps the PCell's Metal1 for every width.
