# Metal4 bridges of the MIM array stopped short of the top plates

The metal4 bridges that join the top plates of neighbouring MIM units were first drawn to the capm edge. The metal4 of a top plate starts about 0.2 um inside that edge, over the contact, so every bridge left a gap of 0.145 um to the plate it was meant to reach. Magic's full DRC reported 892 met4.2 and met4.5b errors, and the plates would have stayed apart.

The bridges now reach 0.5 um into each unit, on metal3 and on metal4 alike. The array passed Magic's DRC and LVS matched after the change.
