# Buffer layout: metal3 stubs beside the small MIMs broke capm rules

Seen: first DRC of kalvo_buf (layout/kalvo_buf.tcl before commit 1d7c02c): 13 capm.2b_a (KLayout:
bottom plate to other metal3 at least 1.2 um), 61 capm.11 (Magic: MIM to unrelated metal3 at
least 1.34 um), 6 m3.3cd / met3.3d (metal3 wider than 3 um needs 0.4 um to other metal3), all at
the 24 x 24 um MIMs below the channel.

Cause: the metal3 stubs that bring each small MIM's top-plate net down from its channel line
ended, with their via3, 0.35 um above the cell's metal3 (the bottom plate), which is within the
MIM rules' 1.2 and 1.34 um and the wide-metal 0.4 um.

Fix: the stubs and the lines that feed CDA, CDB and CBN end 1.4 um above the bottom plate; the
metal4 from their via3 reaches down onto the top plate. DRC zero in KLayout and Magic.
