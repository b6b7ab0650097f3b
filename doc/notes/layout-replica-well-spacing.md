# Kill path n-well too near the spine

After the kill path moved below the spine, Magic reported three "Deep N-well spacing to N-well < 4.5um (nwell.7)" errors. The VDDA n-well of the kill path's PMOS began 1.3 um above its first row, which sat 5.5 um below the spine, so the n-well came within 4.2 um of the deep n-well. The first row now sits 6.5 um below the spine.
