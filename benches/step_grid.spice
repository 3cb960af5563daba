vgrid0 grid0 0 pulse(0 0 {20n + 0n} 1n 1n 1n 1.25u)
vgrid1 grid1 0 pulse(0 0 {20n + 4n} 1n 1n 1n 1.25u)
vgrid2 grid2 0 pulse(0 0 {20n + 8n} 1n 1n 1n 1.25u)
vgrid3 grid3 0 pulse(0 0 {20n + 12n} 1n 1n 1n 1.25u)
vgrid4 grid4 0 pulse(0 0 {20n + 16n} 1n 1n 1n 1.25u)
vgrid5 grid5 0 pulse(0 0 {20n + 20n} 1n 1n 1n 1.25u)
vgrid6 grid6 0 pulse(0 0 {20n + 24n} 1n 1n 1n 1.25u)
vgrid7 grid7 0 pulse(0 0 {20n + 28n} 1n 1n 1n 1.25u)
vgrid8 grid8 0 pulse(0 0 {20n + 32n} 1n 1n 1n 1.25u)
vgrid9 grid9 0 pulse(0 0 {20n + 36n} 1n 1n 1n 1.25u)
vgrid10 grid10 0 pulse(0 0 {20n + 40n} 1n 1n 1n 1.25u)
vgrid11 grid11 0 pulse(0 0 {20n + 44n} 1n 1n 1n 1.25u)
vgrid12 grid12 0 pulse(0 0 {20n + 48n} 1n 1n 1n 1.25u)
