# Via4 over a MIM's contacts fails Magic's rules

The first metal5 bridges to the input capacitor came down onto the coupling MIMs' top plates with a via4 over the plate contacts. Magic's full rules then reported four errors of via3.1 + 2 * via3.4 (MiM cap contact width under 0.32 um) at the edges of those vias.

Cause: Magic holds the generator's plate contacts as one contact area under the top plate's metal4. The via4 painted over it in the top cell split that area into pieces narrower than the contact width.

Fix: each bridge lands on a metal4 pad that overlaps the top plate's upper edge, with its via4 0.4 um past the plate, outside the contacts. DRC is clean in both decks.
