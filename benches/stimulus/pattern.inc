* pattern inputs (written by make_stimulus.py)
* stop at 425 ns

vnext_re next_re 0 pwl(0 {0*vdd} 75n {0*vdd} 75.1n {1*vdd} 95n {1*vdd} 95.1n {0*vdd} 115n {0*vdd} 115.1n {1*vdd} 135n {1*vdd} 135.1n {0*vdd} 155n {0*vdd} 155.1n {1*vdd} 175n {1*vdd} 175.1n {0*vdd} 195n {0*vdd} 195.1n {1*vdd} 235n {1*vdd} 235.1n {0*vdd} 255n {0*vdd} 255.1n {1*vdd} 275n {1*vdd} 275.1n {0*vdd} 315n {0*vdd} 315.1n {1*vdd} 355n {1*vdd} 355.1n {0*vdd} 375n {0*vdd} 375.1n {1*vdd})
vnext_we next_we 0 pwl(0 {0*vdd} 35n {0*vdd} 35.1n {1*vdd} 75n {1*vdd} 75.1n {0*vdd} 95n {0*vdd} 95.1n {1*vdd} 115n {1*vdd} 115.1n {0*vdd} 175n {0*vdd} 175.1n {1*vdd} 195n {1*vdd} 195.1n {0*vdd} 235n {0*vdd} 235.1n {1*vdd} 255n {1*vdd} 255.1n {0*vdd} 275n {0*vdd} 275.1n {1*vdd} 295n {1*vdd} 295.1n {0*vdd} 355n {0*vdd} 355.1n {1*vdd} 375n {1*vdd} 375.1n {0*vdd})
vnext_a0 next_a0 0 pwl(0 {0*vdd} 55n {0*vdd} 55.1n {1*vdd} 75n {1*vdd} 75.1n {0*vdd} 115n {0*vdd} 115.1n {1*vdd} 155n {1*vdd} 155.1n {0*vdd} 175n {0*vdd} 175.1n {1*vdd} 215n {1*vdd} 215.1n {0*vdd} 275n {0*vdd} 275.1n {1*vdd} 335n {1*vdd} 335.1n {0*vdd} 355n {0*vdd} 355.1n {1*vdd})
vnext_a1 next_a1 0 pwl(0 {0*vdd} 95n {0*vdd} 95.1n {1*vdd} 115n {1*vdd} 115.1n {0*vdd} 155n {0*vdd} 155.1n {1*vdd} 215n {1*vdd} 215.1n {0*vdd} 335n {0*vdd} 335.1n {1*vdd})
vnext_a2 next_a2 0 pwl(0 {0*vdd} 55n {0*vdd} 55.1n {1*vdd} 75n {1*vdd} 75.1n {0*vdd} 115n {0*vdd} 115.1n {1*vdd} 155n {1*vdd} 155.1n {0*vdd} 175n {0*vdd} 175.1n {1*vdd} 215n {1*vdd} 215.1n {0*vdd} 275n {0*vdd} 275.1n {1*vdd} 335n {1*vdd} 335.1n {0*vdd} 355n {0*vdd} 355.1n {1*vdd})
vnext_a3 next_a3 0 pwl(0 {0*vdd} 95n {0*vdd} 95.1n {1*vdd} 115n {1*vdd} 115.1n {0*vdd} 155n {0*vdd} 155.1n {1*vdd} 215n {1*vdd} 215.1n {0*vdd} 335n {0*vdd} 335.1n {1*vdd})
vnext_d0 next_d0 0 pwl(0 {0*vdd} 15n {0*vdd} 15.1n {1*vdd} 55n {1*vdd} 55.1n {0*vdd} 75n {0*vdd} 75.1n {1*vdd} 115n {1*vdd} 115.1n {0*vdd} 135n {0*vdd} 135.1n {1*vdd} 155n {1*vdd} 155.1n {0*vdd} 195n {0*vdd} 195.1n {1*vdd} 215n {1*vdd} 215.1n {0*vdd} 255n {0*vdd} 255.1n {1*vdd} 295n {1*vdd} 295.1n {0*vdd} 315n {0*vdd} 315.1n {1*vdd} 335n {1*vdd} 335.1n {0*vdd} 355n {0*vdd} 355.1n {1*vdd} 375n {1*vdd} 375.1n {0*vdd})
vnext_d1 next_d1 0 pwl(0 {0*vdd} 15n {0*vdd} 15.1n {1*vdd} 55n {1*vdd} 55.1n {0*vdd} 75n {0*vdd} 75.1n {1*vdd} 115n {1*vdd} 115.1n {0*vdd} 135n {0*vdd} 135.1n {1*vdd} 155n {1*vdd} 155.1n {0*vdd} 195n {0*vdd} 195.1n {1*vdd} 215n {1*vdd} 215.1n {0*vdd} 255n {0*vdd} 255.1n {1*vdd} 295n {1*vdd} 295.1n {0*vdd} 315n {0*vdd} 315.1n {1*vdd} 335n {1*vdd} 335.1n {0*vdd} 355n {0*vdd} 355.1n {1*vdd} 375n {1*vdd} 375.1n {0*vdd})
vnext_d2 next_d2 0 pwl(0 {0*vdd} 15n {0*vdd} 15.1n {1*vdd} 35n {1*vdd} 35.1n {0*vdd} 55n {0*vdd} 55.1n {1*vdd} 75n {1*vdd} 75.1n {0*vdd} 115n {0*vdd} 115.1n {1*vdd} 135n {1*vdd} 135.1n {0*vdd} 155n {0*vdd} 155.1n {1*vdd} 195n {1*vdd} 195.1n {0*vdd} 215n {0*vdd} 215.1n {1*vdd} 255n {1*vdd} 255.1n {0*vdd} 295n {0*vdd} 295.1n {1*vdd} 315n {1*vdd} 315.1n {0*vdd} 335n {0*vdd} 335.1n {1*vdd} 355n {1*vdd} 355.1n {0*vdd} 375n {0*vdd} 375.1n {1*vdd})
vnext_d3 next_d3 0 pwl(0 {0*vdd} 15n {0*vdd} 15.1n {1*vdd} 35n {1*vdd} 35.1n {0*vdd} 55n {0*vdd} 55.1n {1*vdd} 75n {1*vdd} 75.1n {0*vdd} 115n {0*vdd} 115.1n {1*vdd} 135n {1*vdd} 135.1n {0*vdd} 155n {0*vdd} 155.1n {1*vdd} 195n {1*vdd} 195.1n {0*vdd} 215n {0*vdd} 215.1n {1*vdd} 255n {1*vdd} 255.1n {0*vdd} 295n {0*vdd} 295.1n {1*vdd} 315n {1*vdd} 315.1n {0*vdd} 335n {0*vdd} 335.1n {1*vdd} 355n {1*vdd} 355.1n {0*vdd} 375n {0*vdd} 375.1n {1*vdd})
vnext_d4 next_d4 0 pwl(0 {1*vdd} 15n {1*vdd} 15.1n {0*vdd} 55n {0*vdd} 55.1n {1*vdd} 95n {1*vdd} 95.1n {0*vdd} 115n {0*vdd} 115.1n {1*vdd} 135n {1*vdd} 135.1n {0*vdd} 175n {0*vdd} 175.1n {1*vdd} 195n {1*vdd} 195.1n {0*vdd} 235n {0*vdd} 235.1n {1*vdd} 275n {1*vdd} 275.1n {0*vdd} 295n {0*vdd} 295.1n {1*vdd} 315n {1*vdd} 315.1n {0*vdd} 335n {0*vdd} 335.1n {1*vdd} 355n {1*vdd} 355.1n {0*vdd} 375n {0*vdd} 375.1n {1*vdd})
vnext_d5 next_d5 0 pwl(0 {1*vdd} 15n {1*vdd} 15.1n {0*vdd} 55n {0*vdd} 55.1n {1*vdd} 95n {1*vdd} 95.1n {0*vdd} 115n {0*vdd} 115.1n {1*vdd} 135n {1*vdd} 135.1n {0*vdd} 175n {0*vdd} 175.1n {1*vdd} 195n {1*vdd} 195.1n {0*vdd} 235n {0*vdd} 235.1n {1*vdd} 275n {1*vdd} 275.1n {0*vdd} 295n {0*vdd} 295.1n {1*vdd} 315n {1*vdd} 315.1n {0*vdd} 335n {0*vdd} 335.1n {1*vdd} 355n {1*vdd} 355.1n {0*vdd} 375n {0*vdd} 375.1n {1*vdd})
vnext_d6 next_d6 0 pwl(0 {1*vdd} 15n {1*vdd} 15.1n {0*vdd} 35n {0*vdd} 35.1n {1*vdd} 55n {1*vdd} 55.1n {0*vdd} 95n {0*vdd} 95.1n {1*vdd} 115n {1*vdd} 115.1n {0*vdd} 135n {0*vdd} 135.1n {1*vdd} 175n {1*vdd} 175.1n {0*vdd} 195n {0*vdd} 195.1n {1*vdd} 235n {1*vdd} 235.1n {0*vdd} 275n {0*vdd} 275.1n {1*vdd} 295n {1*vdd} 295.1n {0*vdd} 315n {0*vdd} 315.1n {1*vdd} 335n {1*vdd} 335.1n {0*vdd} 355n {0*vdd} 355.1n {1*vdd} 375n {1*vdd} 375.1n {0*vdd})
vnext_d7 next_d7 0 pwl(0 {1*vdd} 15n {1*vdd} 15.1n {0*vdd} 35n {0*vdd} 35.1n {1*vdd} 55n {1*vdd} 55.1n {0*vdd} 95n {0*vdd} 95.1n {1*vdd} 115n {1*vdd} 115.1n {0*vdd} 135n {0*vdd} 135.1n {1*vdd} 175n {1*vdd} 175.1n {0*vdd} 195n {0*vdd} 195.1n {1*vdd} 235n {1*vdd} 235.1n {0*vdd} 275n {0*vdd} 275.1n {1*vdd} 295n {1*vdd} 295.1n {0*vdd} 315n {0*vdd} 315.1n {1*vdd} 335n {1*vdd} 335.1n {0*vdd} 355n {0*vdd} 355.1n {1*vdd} 375n {1*vdd} 375.1n {0*vdd})
vnext_d8 next_d8 0 pwl(0 {0*vdd} 15n {0*vdd} 15.1n {1*vdd} 55n {1*vdd} 55.1n {0*vdd} 75n {0*vdd} 75.1n {1*vdd} 115n {1*vdd} 115.1n {0*vdd} 135n {0*vdd} 135.1n {1*vdd} 155n {1*vdd} 155.1n {0*vdd} 195n {0*vdd} 195.1n {1*vdd} 215n {1*vdd} 215.1n {0*vdd} 255n {0*vdd} 255.1n {1*vdd} 295n {1*vdd} 295.1n {0*vdd} 315n {0*vdd} 315.1n {1*vdd} 335n {1*vdd} 335.1n {0*vdd} 355n {0*vdd} 355.1n {1*vdd} 375n {1*vdd} 375.1n {0*vdd})
vnext_d9 next_d9 0 pwl(0 {0*vdd} 15n {0*vdd} 15.1n {1*vdd} 35n {1*vdd} 35.1n {0*vdd} 55n {0*vdd} 55.1n {1*vdd} 75n {1*vdd} 75.1n {0*vdd} 115n {0*vdd} 115.1n {1*vdd} 135n {1*vdd} 135.1n {0*vdd} 155n {0*vdd} 155.1n {1*vdd} 195n {1*vdd} 195.1n {0*vdd} 215n {0*vdd} 215.1n {1*vdd} 255n {1*vdd} 255.1n {0*vdd} 295n {0*vdd} 295.1n {1*vdd} 315n {1*vdd} 315.1n {0*vdd} 335n {0*vdd} 335.1n {1*vdd} 355n {1*vdd} 355.1n {0*vdd} 375n {0*vdd} 375.1n {1*vdd})
vnext_d10 next_d10 0 pwl(0 {0*vdd} 15n {0*vdd} 15.1n {1*vdd} 55n {1*vdd} 55.1n {0*vdd} 75n {0*vdd} 75.1n {1*vdd} 115n {1*vdd} 115.1n {0*vdd} 135n {0*vdd} 135.1n {1*vdd} 155n {1*vdd} 155.1n {0*vdd} 195n {0*vdd} 195.1n {1*vdd} 215n {1*vdd} 215.1n {0*vdd} 255n {0*vdd} 255.1n {1*vdd} 295n {1*vdd} 295.1n {0*vdd} 315n {0*vdd} 315.1n {1*vdd} 335n {1*vdd} 335.1n {0*vdd} 355n {0*vdd} 355.1n {1*vdd} 375n {1*vdd} 375.1n {0*vdd})
vnext_d11 next_d11 0 pwl(0 {0*vdd} 15n {0*vdd} 15.1n {1*vdd} 35n {1*vdd} 35.1n {0*vdd} 55n {0*vdd} 55.1n {1*vdd} 75n {1*vdd} 75.1n {0*vdd} 115n {0*vdd} 115.1n {1*vdd} 135n {1*vdd} 135.1n {0*vdd} 155n {0*vdd} 155.1n {1*vdd} 195n {1*vdd} 195.1n {0*vdd} 215n {0*vdd} 215.1n {1*vdd} 255n {1*vdd} 255.1n {0*vdd} 295n {0*vdd} 295.1n {1*vdd} 315n {1*vdd} 315.1n {0*vdd} 335n {0*vdd} 335.1n {1*vdd} 355n {1*vdd} 355.1n {0*vdd} 375n {0*vdd} 375.1n {1*vdd})
vnext_d12 next_d12 0 pwl(0 {1*vdd} 15n {1*vdd} 15.1n {0*vdd} 55n {0*vdd} 55.1n {1*vdd} 95n {1*vdd} 95.1n {0*vdd} 115n {0*vdd} 115.1n {1*vdd} 135n {1*vdd} 135.1n {0*vdd} 175n {0*vdd} 175.1n {1*vdd} 195n {1*vdd} 195.1n {0*vdd} 235n {0*vdd} 235.1n {1*vdd} 275n {1*vdd} 275.1n {0*vdd} 295n {0*vdd} 295.1n {1*vdd} 315n {1*vdd} 315.1n {0*vdd} 335n {0*vdd} 335.1n {1*vdd} 355n {1*vdd} 355.1n {0*vdd} 375n {0*vdd} 375.1n {1*vdd})
vnext_d13 next_d13 0 pwl(0 {1*vdd} 15n {1*vdd} 15.1n {0*vdd} 35n {0*vdd} 35.1n {1*vdd} 55n {1*vdd} 55.1n {0*vdd} 95n {0*vdd} 95.1n {1*vdd} 115n {1*vdd} 115.1n {0*vdd} 135n {0*vdd} 135.1n {1*vdd} 175n {1*vdd} 175.1n {0*vdd} 195n {0*vdd} 195.1n {1*vdd} 235n {1*vdd} 235.1n {0*vdd} 275n {0*vdd} 275.1n {1*vdd} 295n {1*vdd} 295.1n {0*vdd} 315n {0*vdd} 315.1n {1*vdd} 335n {1*vdd} 335.1n {0*vdd} 355n {0*vdd} 355.1n {1*vdd} 375n {1*vdd} 375.1n {0*vdd})
vnext_d14 next_d14 0 pwl(0 {1*vdd} 15n {1*vdd} 15.1n {0*vdd} 55n {0*vdd} 55.1n {1*vdd} 95n {1*vdd} 95.1n {0*vdd} 115n {0*vdd} 115.1n {1*vdd} 135n {1*vdd} 135.1n {0*vdd} 175n {0*vdd} 175.1n {1*vdd} 195n {1*vdd} 195.1n {0*vdd} 235n {0*vdd} 235.1n {1*vdd} 275n {1*vdd} 275.1n {0*vdd} 295n {0*vdd} 295.1n {1*vdd} 315n {1*vdd} 315.1n {0*vdd} 335n {0*vdd} 335.1n {1*vdd} 355n {1*vdd} 355.1n {0*vdd} 375n {0*vdd} 375.1n {1*vdd})
vnext_d15 next_d15 0 pwl(0 {1*vdd} 15n {1*vdd} 15.1n {0*vdd} 35n {0*vdd} 35.1n {1*vdd} 55n {1*vdd} 55.1n {0*vdd} 95n {0*vdd} 95.1n {1*vdd} 115n {1*vdd} 115.1n {0*vdd} 135n {0*vdd} 135.1n {1*vdd} 175n {1*vdd} 175.1n {0*vdd} 195n {0*vdd} 195.1n {1*vdd} 235n {1*vdd} 235.1n {0*vdd} 275n {0*vdd} 275.1n {1*vdd} 295n {1*vdd} 295.1n {0*vdd} 315n {0*vdd} 315.1n {1*vdd} 335n {1*vdd} 335.1n {0*vdd} 355n {0*vdd} 355.1n {1*vdd} 375n {1*vdd} 375.1n {0*vdd})
