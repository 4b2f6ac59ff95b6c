| Block | Area | Run | Source |
|---|---|---|---|
| Ring | 17.4 um² | area | estimate |
| Reference | 2,720 um² | area | estimate |
| Analog blocks | 2,738 um² | area | estimate |
| Logic, placed and routed | not run | flow | ORFS |
| Total | not run | area and flow | estimate and ORFS |
| Bank units, gate capacitance a fin of l = 80 nm at tt | 113 aF | area | schematic |
| Bank units, fins in all | 13,656 | area | estimate |
