.subckt doubler_wells P2 VMEMS VSS
* No MOS model carries an n-well's junction to the substrate, and extraction adds none, so the doubler's
* wells get it here from their drawn size (doubler layout). The well of D1 follows P2 below the substrate
* and injects electrons, which the collector ring on VMEMS takes up. D2's well sits at VSS and has no bias.
xd1 P2 VSS ddnwpsub ab=37.62p pb=25.2u             $ 4.86 x 7.74 um
xd3 VMEMS VSS ddnwpsub ab=37.62p pb=25.2u          $ 4.86 x 7.74 um
xcollector VMEMS VSS ddnwpsub ab=104.8p pb=104.8u  $ ring 2 um wide, 13.66 x 16.54 um outside
.ends doubler_wells
