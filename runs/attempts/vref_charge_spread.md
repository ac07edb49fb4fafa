# vref_charge_spread

Row of the project's configuration: the spread of the charge that one conversion draws from vref over the ten
dc inputs, at most 37 fC (0.5 LSB on C_ref), at every corner.

## Attempt 1

C_reset became a six-bit bank whose decoder reads B1 and the first three fine decisions, filled at tt from
ordinary conversions at three residues in every coarse window, with the weight of every bank bit measured on
the extracted reservoir (make tables). The dc bench counts each conversion's charge from its own c2 to the
next one's.

| Corner | Spread (fC) | Run |
|---|---|---|
| tt | 25.8 | signoff sim dc, extracted reservoir |
| ss_cold | 41.3 | signoff sim dc, extracted reservoir |
| ss_hot | 39.9 | signoff sim dc, extracted reservoir |
| ff_hot | 53.6 | signoff sim dc, extracted reservoir |

The fine-search term is taken up at every corner: within one coarse window the charge no longer follows the
residue. What is left is a profile over B1 with opposite signs at ss and ff (ff_hot: 1873 fC at codes 26 and 996,
1822 fC at code 490; ss_cold: 2917 fC at the ends, 2948 fC in the middle). The dc bench runs at trim 4, and the
C_aux gain that the trim corrects at each corner sets the hand-over charge's profile over B1 in the same way as
it sets the reservoir voltage. Next: run the dc bench at the trim that the reservoir bench chooses for its
corner, or fill the C_reset decoder so that it also takes up that profile at the middle trim.

## Attempt 2

The dc bench solves the trim from test-mode codes (0, 3, 7, 12 and 15 at trim 4, 0 and 15 at trim 0) on the
whole converter, as production test does, and converts its inputs at the solved trim.

| Corner | Trim | Spread (fC) | Run |
|---|---|---|---|
| ff_hot | 3, set by hand | 39.5 | signoff sim of the dc deck with the trim pins at 3, extracted reservoir, fingers merged |
| ss_cold | 5, set by hand | 30.9 | signoff sim of the dc deck with the trim pins at 5, extracted reservoir, fingers merged |
| tt | 3, solved | 27.5 | signoff sim dc, extracted reservoir, fingers merged |
| ss_cold | 6, solved | 36.0 | signoff sim dc, extracted reservoir, fingers merged |
| ss_hot | 5, solved | 29.3 | signoff sim dc, extracted reservoir, fingers merged |
| ff_hot | 0, solved | 19.3 | signoff sim dc, extracted reservoir, fingers merged |

The row is met at every corner at the solved trim; ss_cold leaves 1 fC of margin.
