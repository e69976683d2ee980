* checkerboard inputs (written by make_stimulus.py)
* stop at 1345 ns

vnext_re next_re 0 pwl(0 {0*vdd} 355n {0*vdd} 355.1n {1*vdd} 395n {1*vdd} 395.1n {0*vdd} 415n {0*vdd} 415.1n {1*vdd} 435n {1*vdd} 435.1n {0*vdd} 455n {0*vdd} 455.1n {1*vdd} 475n {1*vdd} 475.1n {0*vdd} 495n {0*vdd} 495.1n {1*vdd} 515n {1*vdd} 515.1n {0*vdd} 535n {0*vdd} 535.1n {1*vdd} 555n {1*vdd} 555.1n {0*vdd} 575n {0*vdd} 575.1n {1*vdd} 595n {1*vdd} 595.1n {0*vdd} 615n {0*vdd} 615.1n {1*vdd} 635n {1*vdd} 635.1n {0*vdd} 655n {0*vdd} 655.1n {1*vdd} 675n {1*vdd} 675.1n {0*vdd} 695n {0*vdd} 695.1n {1*vdd} 715n {1*vdd} 715.1n {0*vdd} 735n {0*vdd} 735.1n {1*vdd} 755n {1*vdd} 755.1n {0*vdd} 775n {0*vdd} 775.1n {1*vdd} 795n {1*vdd} 795.1n {0*vdd} 815n {0*vdd} 815.1n {1*vdd} 835n {1*vdd} 835.1n {0*vdd} 855n {0*vdd} 855.1n {1*vdd} 875n {1*vdd} 875.1n {0*vdd} 895n {0*vdd} 895.1n {1*vdd} 915n {1*vdd} 915.1n {0*vdd} 935n {0*vdd} 935.1n {1*vdd} 955n {1*vdd} 955.1n {0*vdd} 995n {0*vdd} 995.1n {1*vdd})
vnext_we next_we 0 pwl(0 {0*vdd} 35n {0*vdd} 35.1n {1*vdd} 355n {1*vdd} 355.1n {0*vdd} 395n {0*vdd} 395.1n {1*vdd} 415n {1*vdd} 415.1n {0*vdd} 435n {0*vdd} 435.1n {1*vdd} 455n {1*vdd} 455.1n {0*vdd} 475n {0*vdd} 475.1n {1*vdd} 495n {1*vdd} 495.1n {0*vdd} 515n {0*vdd} 515.1n {1*vdd} 535n {1*vdd} 535.1n {0*vdd} 555n {0*vdd} 555.1n {1*vdd} 575n {1*vdd} 575.1n {0*vdd} 595n {0*vdd} 595.1n {1*vdd} 615n {1*vdd} 615.1n {0*vdd} 635n {0*vdd} 635.1n {1*vdd} 655n {1*vdd} 655.1n {0*vdd} 675n {0*vdd} 675.1n {1*vdd} 695n {1*vdd} 695.1n {0*vdd} 715n {0*vdd} 715.1n {1*vdd} 735n {1*vdd} 735.1n {0*vdd} 755n {0*vdd} 755.1n {1*vdd} 775n {1*vdd} 775.1n {0*vdd} 795n {0*vdd} 795.1n {1*vdd} 815n {1*vdd} 815.1n {0*vdd} 835n {0*vdd} 835.1n {1*vdd} 855n {1*vdd} 855.1n {0*vdd} 875n {0*vdd} 875.1n {1*vdd} 895n {1*vdd} 895.1n {0*vdd} 915n {0*vdd} 915.1n {1*vdd} 935n {1*vdd} 935.1n {0*vdd} 955n {0*vdd} 955.1n {1*vdd} 995n {1*vdd} 995.1n {0*vdd})
vnext_a0 next_a0 0 pwl(0 {0*vdd} 55n {0*vdd} 55.1n {1*vdd} 75n {1*vdd} 75.1n {0*vdd} 95n {0*vdd} 95.1n {1*vdd} 115n {1*vdd} 115.1n {0*vdd} 135n {0*vdd} 135.1n {1*vdd} 155n {1*vdd} 155.1n {0*vdd} 175n {0*vdd} 175.1n {1*vdd} 195n {1*vdd} 195.1n {0*vdd} 215n {0*vdd} 215.1n {1*vdd} 235n {1*vdd} 235.1n {0*vdd} 255n {0*vdd} 255.1n {1*vdd} 275n {1*vdd} 275.1n {0*vdd} 295n {0*vdd} 295.1n {1*vdd} 315n {1*vdd} 315.1n {0*vdd} 335n {0*vdd} 335.1n {1*vdd} 355n {1*vdd} 355.1n {0*vdd} 375n {0*vdd} 375.1n {1*vdd} 395n {1*vdd} 395.1n {0*vdd} 435n {0*vdd} 435.1n {1*vdd} 475n {1*vdd} 475.1n {0*vdd} 515n {0*vdd} 515.1n {1*vdd} 555n {1*vdd} 555.1n {0*vdd} 595n {0*vdd} 595.1n {1*vdd} 635n {1*vdd} 635.1n {0*vdd} 675n {0*vdd} 675.1n {1*vdd} 715n {1*vdd} 715.1n {0*vdd} 755n {0*vdd} 755.1n {1*vdd} 795n {1*vdd} 795.1n {0*vdd} 835n {0*vdd} 835.1n {1*vdd} 875n {1*vdd} 875.1n {0*vdd} 915n {0*vdd} 915.1n {1*vdd} 955n {1*vdd} 955.1n {0*vdd} 975n {0*vdd} 975.1n {1*vdd} 995n {1*vdd} 995.1n {0*vdd} 1015n {0*vdd} 1015.1n {1*vdd} 1035n {1*vdd} 1035.1n {0*vdd} 1055n {0*vdd} 1055.1n {1*vdd} 1075n {1*vdd} 1075.1n {0*vdd} 1095n {0*vdd} 1095.1n {1*vdd} 1115n {1*vdd} 1115.1n {0*vdd} 1135n {0*vdd} 1135.1n {1*vdd} 1155n {1*vdd} 1155.1n {0*vdd} 1175n {0*vdd} 1175.1n {1*vdd} 1195n {1*vdd} 1195.1n {0*vdd} 1215n {0*vdd} 1215.1n {1*vdd} 1235n {1*vdd} 1235.1n {0*vdd} 1255n {0*vdd} 1255.1n {1*vdd} 1275n {1*vdd} 1275.1n {0*vdd} 1295n {0*vdd} 1295.1n {1*vdd})
vnext_a1 next_a1 0 pwl(0 {0*vdd} 75n {0*vdd} 75.1n {1*vdd} 115n {1*vdd} 115.1n {0*vdd} 155n {0*vdd} 155.1n {1*vdd} 195n {1*vdd} 195.1n {0*vdd} 235n {0*vdd} 235.1n {1*vdd} 275n {1*vdd} 275.1n {0*vdd} 315n {0*vdd} 315.1n {1*vdd} 355n {1*vdd} 355.1n {0*vdd} 415n {0*vdd} 415.1n {1*vdd} 435n {1*vdd} 435.1n {0*vdd} 455n {0*vdd} 455.1n {1*vdd} 495n {1*vdd} 495.1n {0*vdd} 515n {0*vdd} 515.1n {1*vdd} 535n {1*vdd} 535.1n {0*vdd} 575n {0*vdd} 575.1n {1*vdd} 595n {1*vdd} 595.1n {0*vdd} 615n {0*vdd} 615.1n {1*vdd} 655n {1*vdd} 655.1n {0*vdd} 675n {0*vdd} 675.1n {1*vdd} 695n {1*vdd} 695.1n {0*vdd} 735n {0*vdd} 735.1n {1*vdd} 755n {1*vdd} 755.1n {0*vdd} 775n {0*vdd} 775.1n {1*vdd} 815n {1*vdd} 815.1n {0*vdd} 835n {0*vdd} 835.1n {1*vdd} 855n {1*vdd} 855.1n {0*vdd} 895n {0*vdd} 895.1n {1*vdd} 915n {1*vdd} 915.1n {0*vdd} 935n {0*vdd} 935.1n {1*vdd} 995n {1*vdd} 995.1n {0*vdd} 1035n {0*vdd} 1035.1n {1*vdd} 1075n {1*vdd} 1075.1n {0*vdd} 1115n {0*vdd} 1115.1n {1*vdd} 1155n {1*vdd} 1155.1n {0*vdd} 1195n {0*vdd} 1195.1n {1*vdd} 1235n {1*vdd} 1235.1n {0*vdd} 1275n {0*vdd} 1275.1n {1*vdd})
vnext_a2 next_a2 0 pwl(0 {0*vdd} 115n {0*vdd} 115.1n {1*vdd} 195n {1*vdd} 195.1n {0*vdd} 275n {0*vdd} 275.1n {1*vdd} 355n {1*vdd} 355.1n {0*vdd} 495n {0*vdd} 495.1n {1*vdd} 515n {1*vdd} 515.1n {0*vdd} 535n {0*vdd} 535.1n {1*vdd} 655n {1*vdd} 655.1n {0*vdd} 675n {0*vdd} 675.1n {1*vdd} 695n {1*vdd} 695.1n {0*vdd} 815n {0*vdd} 815.1n {1*vdd} 835n {1*vdd} 835.1n {0*vdd} 855n {0*vdd} 855.1n {1*vdd} 995n {1*vdd} 995.1n {0*vdd} 1075n {0*vdd} 1075.1n {1*vdd} 1155n {1*vdd} 1155.1n {0*vdd} 1235n {0*vdd} 1235.1n {1*vdd})
vnext_a3 next_a3 0 pwl(0 {0*vdd} 195n {0*vdd} 195.1n {1*vdd} 355n {1*vdd} 355.1n {0*vdd} 655n {0*vdd} 655.1n {1*vdd} 675n {1*vdd} 675.1n {0*vdd} 695n {0*vdd} 695.1n {1*vdd} 995n {1*vdd} 995.1n {0*vdd} 1155n {0*vdd} 1155.1n {1*vdd})
vnext_d0 next_d0 0 pwl(0 {0*vdd} 15n {0*vdd} 15.1n {1*vdd} 55n {1*vdd} 55.1n {0*vdd} 75n {0*vdd} 75.1n {1*vdd} 95n {1*vdd} 95.1n {0*vdd} 115n {0*vdd} 115.1n {1*vdd} 135n {1*vdd} 135.1n {0*vdd} 155n {0*vdd} 155.1n {1*vdd} 175n {1*vdd} 175.1n {0*vdd} 195n {0*vdd} 195.1n {1*vdd} 215n {1*vdd} 215.1n {0*vdd} 235n {0*vdd} 235.1n {1*vdd} 255n {1*vdd} 255.1n {0*vdd} 275n {0*vdd} 275.1n {1*vdd} 295n {1*vdd} 295.1n {0*vdd} 315n {0*vdd} 315.1n {1*vdd} 335n {1*vdd} 335.1n {0*vdd} 355n {0*vdd} 355.1n {1*vdd} 375n {1*vdd} 375.1n {0*vdd} 415n {0*vdd} 415.1n {1*vdd} 455n {1*vdd} 455.1n {0*vdd} 495n {0*vdd} 495.1n {1*vdd} 535n {1*vdd} 535.1n {0*vdd} 575n {0*vdd} 575.1n {1*vdd} 615n {1*vdd} 615.1n {0*vdd} 655n {0*vdd} 655.1n {1*vdd} 695n {1*vdd} 695.1n {0*vdd} 735n {0*vdd} 735.1n {1*vdd} 775n {1*vdd} 775.1n {0*vdd} 815n {0*vdd} 815.1n {1*vdd} 855n {1*vdd} 855.1n {0*vdd} 895n {0*vdd} 895.1n {1*vdd} 935n {1*vdd} 935.1n {0*vdd} 975n {0*vdd} 975.1n {1*vdd} 995n {1*vdd} 995.1n {0*vdd} 1015n {0*vdd} 1015.1n {1*vdd} 1035n {1*vdd} 1035.1n {0*vdd} 1055n {0*vdd} 1055.1n {1*vdd} 1075n {1*vdd} 1075.1n {0*vdd} 1095n {0*vdd} 1095.1n {1*vdd} 1115n {1*vdd} 1115.1n {0*vdd} 1135n {0*vdd} 1135.1n {1*vdd} 1155n {1*vdd} 1155.1n {0*vdd} 1175n {0*vdd} 1175.1n {1*vdd} 1195n {1*vdd} 1195.1n {0*vdd} 1215n {0*vdd} 1215.1n {1*vdd} 1235n {1*vdd} 1235.1n {0*vdd} 1255n {0*vdd} 1255.1n {1*vdd} 1275n {1*vdd} 1275.1n {0*vdd} 1295n {0*vdd} 1295.1n {1*vdd})
vnext_d1 next_d1 0 pwl(0 {0*vdd} 15n {0*vdd} 15.1n {1*vdd} 35n {1*vdd} 35.1n {0*vdd} 55n {0*vdd} 55.1n {1*vdd} 75n {1*vdd} 75.1n {0*vdd} 95n {0*vdd} 95.1n {1*vdd} 115n {1*vdd} 115.1n {0*vdd} 135n {0*vdd} 135.1n {1*vdd} 155n {1*vdd} 155.1n {0*vdd} 175n {0*vdd} 175.1n {1*vdd} 195n {1*vdd} 195.1n {0*vdd} 215n {0*vdd} 215.1n {1*vdd} 235n {1*vdd} 235.1n {0*vdd} 255n {0*vdd} 255.1n {1*vdd} 275n {1*vdd} 275.1n {0*vdd} 295n {0*vdd} 295.1n {1*vdd} 315n {1*vdd} 315.1n {0*vdd} 335n {0*vdd} 335.1n {1*vdd} 355n {1*vdd} 355.1n {0*vdd} 375n {0*vdd} 375.1n {1*vdd} 415n {1*vdd} 415.1n {0*vdd} 455n {0*vdd} 455.1n {1*vdd} 495n {1*vdd} 495.1n {0*vdd} 535n {0*vdd} 535.1n {1*vdd} 575n {1*vdd} 575.1n {0*vdd} 615n {0*vdd} 615.1n {1*vdd} 655n {1*vdd} 655.1n {0*vdd} 695n {0*vdd} 695.1n {1*vdd} 735n {1*vdd} 735.1n {0*vdd} 775n {0*vdd} 775.1n {1*vdd} 815n {1*vdd} 815.1n {0*vdd} 855n {0*vdd} 855.1n {1*vdd} 895n {1*vdd} 895.1n {0*vdd} 935n {0*vdd} 935.1n {1*vdd} 975n {1*vdd} 975.1n {0*vdd} 995n {0*vdd} 995.1n {1*vdd} 1015n {1*vdd} 1015.1n {0*vdd} 1035n {0*vdd} 1035.1n {1*vdd} 1055n {1*vdd} 1055.1n {0*vdd} 1075n {0*vdd} 1075.1n {1*vdd} 1095n {1*vdd} 1095.1n {0*vdd} 1115n {0*vdd} 1115.1n {1*vdd} 1135n {1*vdd} 1135.1n {0*vdd} 1155n {0*vdd} 1155.1n {1*vdd} 1175n {1*vdd} 1175.1n {0*vdd} 1195n {0*vdd} 1195.1n {1*vdd} 1215n {1*vdd} 1215.1n {0*vdd} 1235n {0*vdd} 1235.1n {1*vdd} 1255n {1*vdd} 1255.1n {0*vdd} 1275n {0*vdd} 1275.1n {1*vdd} 1295n {1*vdd} 1295.1n {0*vdd})
vnext_d2 next_d2 0 pwl(0 {0*vdd} 15n {0*vdd} 15.1n {1*vdd} 55n {1*vdd} 55.1n {0*vdd} 75n {0*vdd} 75.1n {1*vdd} 95n {1*vdd} 95.1n {0*vdd} 115n {0*vdd} 115.1n {1*vdd} 135n {1*vdd} 135.1n {0*vdd} 155n {0*vdd} 155.1n {1*vdd} 175n {1*vdd} 175.1n {0*vdd} 195n {0*vdd} 195.1n {1*vdd} 215n {1*vdd} 215.1n {0*vdd} 235n {0*vdd} 235.1n {1*vdd} 255n {1*vdd} 255.1n {0*vdd} 275n {0*vdd} 275.1n {1*vdd} 295n {1*vdd} 295.1n {0*vdd} 315n {0*vdd} 315.1n {1*vdd} 335n {1*vdd} 335.1n {0*vdd} 355n {0*vdd} 355.1n {1*vdd} 375n {1*vdd} 375.1n {0*vdd} 415n {0*vdd} 415.1n {1*vdd} 455n {1*vdd} 455.1n {0*vdd} 495n {0*vdd} 495.1n {1*vdd} 535n {1*vdd} 535.1n {0*vdd} 575n {0*vdd} 575.1n {1*vdd} 615n {1*vdd} 615.1n {0*vdd} 655n {0*vdd} 655.1n {1*vdd} 695n {1*vdd} 695.1n {0*vdd} 735n {0*vdd} 735.1n {1*vdd} 775n {1*vdd} 775.1n {0*vdd} 815n {0*vdd} 815.1n {1*vdd} 855n {1*vdd} 855.1n {0*vdd} 895n {0*vdd} 895.1n {1*vdd} 935n {1*vdd} 935.1n {0*vdd} 975n {0*vdd} 975.1n {1*vdd} 995n {1*vdd} 995.1n {0*vdd} 1015n {0*vdd} 1015.1n {1*vdd} 1035n {1*vdd} 1035.1n {0*vdd} 1055n {0*vdd} 1055.1n {1*vdd} 1075n {1*vdd} 1075.1n {0*vdd} 1095n {0*vdd} 1095.1n {1*vdd} 1115n {1*vdd} 1115.1n {0*vdd} 1135n {0*vdd} 1135.1n {1*vdd} 1155n {1*vdd} 1155.1n {0*vdd} 1175n {0*vdd} 1175.1n {1*vdd} 1195n {1*vdd} 1195.1n {0*vdd} 1215n {0*vdd} 1215.1n {1*vdd} 1235n {1*vdd} 1235.1n {0*vdd} 1255n {0*vdd} 1255.1n {1*vdd} 1275n {1*vdd} 1275.1n {0*vdd} 1295n {0*vdd} 1295.1n {1*vdd})
vnext_d3 next_d3 0 pwl(0 {0*vdd} 15n {0*vdd} 15.1n {1*vdd} 35n {1*vdd} 35.1n {0*vdd} 55n {0*vdd} 55.1n {1*vdd} 75n {1*vdd} 75.1n {0*vdd} 95n {0*vdd} 95.1n {1*vdd} 115n {1*vdd} 115.1n {0*vdd} 135n {0*vdd} 135.1n {1*vdd} 155n {1*vdd} 155.1n {0*vdd} 175n {0*vdd} 175.1n {1*vdd} 195n {1*vdd} 195.1n {0*vdd} 215n {0*vdd} 215.1n {1*vdd} 235n {1*vdd} 235.1n {0*vdd} 255n {0*vdd} 255.1n {1*vdd} 275n {1*vdd} 275.1n {0*vdd} 295n {0*vdd} 295.1n {1*vdd} 315n {1*vdd} 315.1n {0*vdd} 335n {0*vdd} 335.1n {1*vdd} 355n {1*vdd} 355.1n {0*vdd} 375n {0*vdd} 375.1n {1*vdd} 415n {1*vdd} 415.1n {0*vdd} 455n {0*vdd} 455.1n {1*vdd} 495n {1*vdd} 495.1n {0*vdd} 535n {0*vdd} 535.1n {1*vdd} 575n {1*vdd} 575.1n {0*vdd} 615n {0*vdd} 615.1n {1*vdd} 655n {1*vdd} 655.1n {0*vdd} 695n {0*vdd} 695.1n {1*vdd} 735n {1*vdd} 735.1n {0*vdd} 775n {0*vdd} 775.1n {1*vdd} 815n {1*vdd} 815.1n {0*vdd} 855n {0*vdd} 855.1n {1*vdd} 895n {1*vdd} 895.1n {0*vdd} 935n {0*vdd} 935.1n {1*vdd} 975n {1*vdd} 975.1n {0*vdd} 995n {0*vdd} 995.1n {1*vdd} 1015n {1*vdd} 1015.1n {0*vdd} 1035n {0*vdd} 1035.1n {1*vdd} 1055n {1*vdd} 1055.1n {0*vdd} 1075n {0*vdd} 1075.1n {1*vdd} 1095n {1*vdd} 1095.1n {0*vdd} 1115n {0*vdd} 1115.1n {1*vdd} 1135n {1*vdd} 1135.1n {0*vdd} 1155n {0*vdd} 1155.1n {1*vdd} 1175n {1*vdd} 1175.1n {0*vdd} 1195n {0*vdd} 1195.1n {1*vdd} 1215n {1*vdd} 1215.1n {0*vdd} 1235n {0*vdd} 1235.1n {1*vdd} 1255n {1*vdd} 1255.1n {0*vdd} 1275n {0*vdd} 1275.1n {1*vdd} 1295n {1*vdd} 1295.1n {0*vdd})
vnext_d4 next_d4 0 pwl(0 {1*vdd} 15n {1*vdd} 15.1n {0*vdd} 35n {0*vdd} 35.1n {1*vdd} 55n {1*vdd} 55.1n {0*vdd} 75n {0*vdd} 75.1n {1*vdd} 95n {1*vdd} 95.1n {0*vdd} 115n {0*vdd} 115.1n {1*vdd} 135n {1*vdd} 135.1n {0*vdd} 155n {0*vdd} 155.1n {1*vdd} 175n {1*vdd} 175.1n {0*vdd} 195n {0*vdd} 195.1n {1*vdd} 215n {1*vdd} 215.1n {0*vdd} 235n {0*vdd} 235.1n {1*vdd} 255n {1*vdd} 255.1n {0*vdd} 275n {0*vdd} 275.1n {1*vdd} 295n {1*vdd} 295.1n {0*vdd} 315n {0*vdd} 315.1n {1*vdd} 335n {1*vdd} 335.1n {0*vdd} 355n {0*vdd} 355.1n {1*vdd} 395n {1*vdd} 395.1n {0*vdd} 435n {0*vdd} 435.1n {1*vdd} 475n {1*vdd} 475.1n {0*vdd} 515n {0*vdd} 515.1n {1*vdd} 555n {1*vdd} 555.1n {0*vdd} 595n {0*vdd} 595.1n {1*vdd} 635n {1*vdd} 635.1n {0*vdd} 675n {0*vdd} 675.1n {1*vdd} 715n {1*vdd} 715.1n {0*vdd} 755n {0*vdd} 755.1n {1*vdd} 795n {1*vdd} 795.1n {0*vdd} 835n {0*vdd} 835.1n {1*vdd} 875n {1*vdd} 875.1n {0*vdd} 915n {0*vdd} 915.1n {1*vdd} 955n {1*vdd} 955.1n {0*vdd} 975n {0*vdd} 975.1n {1*vdd} 995n {1*vdd} 995.1n {0*vdd} 1015n {0*vdd} 1015.1n {1*vdd} 1035n {1*vdd} 1035.1n {0*vdd} 1055n {0*vdd} 1055.1n {1*vdd} 1075n {1*vdd} 1075.1n {0*vdd} 1095n {0*vdd} 1095.1n {1*vdd} 1115n {1*vdd} 1115.1n {0*vdd} 1135n {0*vdd} 1135.1n {1*vdd} 1155n {1*vdd} 1155.1n {0*vdd} 1175n {0*vdd} 1175.1n {1*vdd} 1195n {1*vdd} 1195.1n {0*vdd} 1215n {0*vdd} 1215.1n {1*vdd} 1235n {1*vdd} 1235.1n {0*vdd} 1255n {0*vdd} 1255.1n {1*vdd} 1275n {1*vdd} 1275.1n {0*vdd} 1295n {0*vdd} 1295.1n {1*vdd})
vnext_d5 next_d5 0 pwl(0 {1*vdd} 15n {1*vdd} 15.1n {0*vdd} 55n {0*vdd} 55.1n {1*vdd} 75n {1*vdd} 75.1n {0*vdd} 95n {0*vdd} 95.1n {1*vdd} 115n {1*vdd} 115.1n {0*vdd} 135n {0*vdd} 135.1n {1*vdd} 155n {1*vdd} 155.1n {0*vdd} 175n {0*vdd} 175.1n {1*vdd} 195n {1*vdd} 195.1n {0*vdd} 215n {0*vdd} 215.1n {1*vdd} 235n {1*vdd} 235.1n {0*vdd} 255n {0*vdd} 255.1n {1*vdd} 275n {1*vdd} 275.1n {0*vdd} 295n {0*vdd} 295.1n {1*vdd} 315n {1*vdd} 315.1n {0*vdd} 335n {0*vdd} 335.1n {1*vdd} 355n {1*vdd} 355.1n {0*vdd} 395n {0*vdd} 395.1n {1*vdd} 435n {1*vdd} 435.1n {0*vdd} 475n {0*vdd} 475.1n {1*vdd} 515n {1*vdd} 515.1n {0*vdd} 555n {0*vdd} 555.1n {1*vdd} 595n {1*vdd} 595.1n {0*vdd} 635n {0*vdd} 635.1n {1*vdd} 675n {1*vdd} 675.1n {0*vdd} 715n {0*vdd} 715.1n {1*vdd} 755n {1*vdd} 755.1n {0*vdd} 795n {0*vdd} 795.1n {1*vdd} 835n {1*vdd} 835.1n {0*vdd} 875n {0*vdd} 875.1n {1*vdd} 915n {1*vdd} 915.1n {0*vdd} 955n {0*vdd} 955.1n {1*vdd} 975n {1*vdd} 975.1n {0*vdd} 995n {0*vdd} 995.1n {1*vdd} 1015n {1*vdd} 1015.1n {0*vdd} 1035n {0*vdd} 1035.1n {1*vdd} 1055n {1*vdd} 1055.1n {0*vdd} 1075n {0*vdd} 1075.1n {1*vdd} 1095n {1*vdd} 1095.1n {0*vdd} 1115n {0*vdd} 1115.1n {1*vdd} 1135n {1*vdd} 1135.1n {0*vdd} 1155n {0*vdd} 1155.1n {1*vdd} 1175n {1*vdd} 1175.1n {0*vdd} 1195n {0*vdd} 1195.1n {1*vdd} 1215n {1*vdd} 1215.1n {0*vdd} 1235n {0*vdd} 1235.1n {1*vdd} 1255n {1*vdd} 1255.1n {0*vdd} 1275n {0*vdd} 1275.1n {1*vdd} 1295n {1*vdd} 1295.1n {0*vdd})
vnext_d6 next_d6 0 pwl(0 {1*vdd} 15n {1*vdd} 15.1n {0*vdd} 35n {0*vdd} 35.1n {1*vdd} 55n {1*vdd} 55.1n {0*vdd} 75n {0*vdd} 75.1n {1*vdd} 95n {1*vdd} 95.1n {0*vdd} 115n {0*vdd} 115.1n {1*vdd} 135n {1*vdd} 135.1n {0*vdd} 155n {0*vdd} 155.1n {1*vdd} 175n {1*vdd} 175.1n {0*vdd} 195n {0*vdd} 195.1n {1*vdd} 215n {1*vdd} 215.1n {0*vdd} 235n {0*vdd} 235.1n {1*vdd} 255n {1*vdd} 255.1n {0*vdd} 275n {0*vdd} 275.1n {1*vdd} 295n {1*vdd} 295.1n {0*vdd} 315n {0*vdd} 315.1n {1*vdd} 335n {1*vdd} 335.1n {0*vdd} 355n {0*vdd} 355.1n {1*vdd} 395n {1*vdd} 395.1n {0*vdd} 435n {0*vdd} 435.1n {1*vdd} 475n {1*vdd} 475.1n {0*vdd} 515n {0*vdd} 515.1n {1*vdd} 555n {1*vdd} 555.1n {0*vdd} 595n {0*vdd} 595.1n {1*vdd} 635n {1*vdd} 635.1n {0*vdd} 675n {0*vdd} 675.1n {1*vdd} 715n {1*vdd} 715.1n {0*vdd} 755n {0*vdd} 755.1n {1*vdd} 795n {1*vdd} 795.1n {0*vdd} 835n {0*vdd} 835.1n {1*vdd} 875n {1*vdd} 875.1n {0*vdd} 915n {0*vdd} 915.1n {1*vdd} 955n {1*vdd} 955.1n {0*vdd} 975n {0*vdd} 975.1n {1*vdd} 995n {1*vdd} 995.1n {0*vdd} 1015n {0*vdd} 1015.1n {1*vdd} 1035n {1*vdd} 1035.1n {0*vdd} 1055n {0*vdd} 1055.1n {1*vdd} 1075n {1*vdd} 1075.1n {0*vdd} 1095n {0*vdd} 1095.1n {1*vdd} 1115n {1*vdd} 1115.1n {0*vdd} 1135n {0*vdd} 1135.1n {1*vdd} 1155n {1*vdd} 1155.1n {0*vdd} 1175n {0*vdd} 1175.1n {1*vdd} 1195n {1*vdd} 1195.1n {0*vdd} 1215n {0*vdd} 1215.1n {1*vdd} 1235n {1*vdd} 1235.1n {0*vdd} 1255n {0*vdd} 1255.1n {1*vdd} 1275n {1*vdd} 1275.1n {0*vdd} 1295n {0*vdd} 1295.1n {1*vdd})
vnext_d7 next_d7 0 pwl(0 {1*vdd} 15n {1*vdd} 15.1n {0*vdd} 55n {0*vdd} 55.1n {1*vdd} 75n {1*vdd} 75.1n {0*vdd} 95n {0*vdd} 95.1n {1*vdd} 115n {1*vdd} 115.1n {0*vdd} 135n {0*vdd} 135.1n {1*vdd} 155n {1*vdd} 155.1n {0*vdd} 175n {0*vdd} 175.1n {1*vdd} 195n {1*vdd} 195.1n {0*vdd} 215n {0*vdd} 215.1n {1*vdd} 235n {1*vdd} 235.1n {0*vdd} 255n {0*vdd} 255.1n {1*vdd} 275n {1*vdd} 275.1n {0*vdd} 295n {0*vdd} 295.1n {1*vdd} 315n {1*vdd} 315.1n {0*vdd} 335n {0*vdd} 335.1n {1*vdd} 355n {1*vdd} 355.1n {0*vdd} 395n {0*vdd} 395.1n {1*vdd} 435n {1*vdd} 435.1n {0*vdd} 475n {0*vdd} 475.1n {1*vdd} 515n {1*vdd} 515.1n {0*vdd} 555n {0*vdd} 555.1n {1*vdd} 595n {1*vdd} 595.1n {0*vdd} 635n {0*vdd} 635.1n {1*vdd} 675n {1*vdd} 675.1n {0*vdd} 715n {0*vdd} 715.1n {1*vdd} 755n {1*vdd} 755.1n {0*vdd} 795n {0*vdd} 795.1n {1*vdd} 835n {1*vdd} 835.1n {0*vdd} 875n {0*vdd} 875.1n {1*vdd} 915n {1*vdd} 915.1n {0*vdd} 955n {0*vdd} 955.1n {1*vdd} 975n {1*vdd} 975.1n {0*vdd} 995n {0*vdd} 995.1n {1*vdd} 1015n {1*vdd} 1015.1n {0*vdd} 1035n {0*vdd} 1035.1n {1*vdd} 1055n {1*vdd} 1055.1n {0*vdd} 1075n {0*vdd} 1075.1n {1*vdd} 1095n {1*vdd} 1095.1n {0*vdd} 1115n {0*vdd} 1115.1n {1*vdd} 1135n {1*vdd} 1135.1n {0*vdd} 1155n {0*vdd} 1155.1n {1*vdd} 1175n {1*vdd} 1175.1n {0*vdd} 1195n {0*vdd} 1195.1n {1*vdd} 1215n {1*vdd} 1215.1n {0*vdd} 1235n {0*vdd} 1235.1n {1*vdd} 1255n {1*vdd} 1255.1n {0*vdd} 1275n {0*vdd} 1275.1n {1*vdd} 1295n {1*vdd} 1295.1n {0*vdd})
vnext_d8 next_d8 0 pwl(0 {0*vdd} 15n {0*vdd} 15.1n {1*vdd} 55n {1*vdd} 55.1n {0*vdd} 75n {0*vdd} 75.1n {1*vdd} 95n {1*vdd} 95.1n {0*vdd} 115n {0*vdd} 115.1n {1*vdd} 135n {1*vdd} 135.1n {0*vdd} 155n {0*vdd} 155.1n {1*vdd} 175n {1*vdd} 175.1n {0*vdd} 195n {0*vdd} 195.1n {1*vdd} 215n {1*vdd} 215.1n {0*vdd} 235n {0*vdd} 235.1n {1*vdd} 255n {1*vdd} 255.1n {0*vdd} 275n {0*vdd} 275.1n {1*vdd} 295n {1*vdd} 295.1n {0*vdd} 315n {0*vdd} 315.1n {1*vdd} 335n {1*vdd} 335.1n {0*vdd} 355n {0*vdd} 355.1n {1*vdd} 375n {1*vdd} 375.1n {0*vdd} 415n {0*vdd} 415.1n {1*vdd} 455n {1*vdd} 455.1n {0*vdd} 495n {0*vdd} 495.1n {1*vdd} 535n {1*vdd} 535.1n {0*vdd} 575n {0*vdd} 575.1n {1*vdd} 615n {1*vdd} 615.1n {0*vdd} 655n {0*vdd} 655.1n {1*vdd} 695n {1*vdd} 695.1n {0*vdd} 735n {0*vdd} 735.1n {1*vdd} 775n {1*vdd} 775.1n {0*vdd} 815n {0*vdd} 815.1n {1*vdd} 855n {1*vdd} 855.1n {0*vdd} 895n {0*vdd} 895.1n {1*vdd} 935n {1*vdd} 935.1n {0*vdd} 975n {0*vdd} 975.1n {1*vdd} 995n {1*vdd} 995.1n {0*vdd} 1015n {0*vdd} 1015.1n {1*vdd} 1035n {1*vdd} 1035.1n {0*vdd} 1055n {0*vdd} 1055.1n {1*vdd} 1075n {1*vdd} 1075.1n {0*vdd} 1095n {0*vdd} 1095.1n {1*vdd} 1115n {1*vdd} 1115.1n {0*vdd} 1135n {0*vdd} 1135.1n {1*vdd} 1155n {1*vdd} 1155.1n {0*vdd} 1175n {0*vdd} 1175.1n {1*vdd} 1195n {1*vdd} 1195.1n {0*vdd} 1215n {0*vdd} 1215.1n {1*vdd} 1235n {1*vdd} 1235.1n {0*vdd} 1255n {0*vdd} 1255.1n {1*vdd} 1275n {1*vdd} 1275.1n {0*vdd} 1295n {0*vdd} 1295.1n {1*vdd})
vnext_d9 next_d9 0 pwl(0 {0*vdd} 15n {0*vdd} 15.1n {1*vdd} 35n {1*vdd} 35.1n {0*vdd} 55n {0*vdd} 55.1n {1*vdd} 75n {1*vdd} 75.1n {0*vdd} 95n {0*vdd} 95.1n {1*vdd} 115n {1*vdd} 115.1n {0*vdd} 135n {0*vdd} 135.1n {1*vdd} 155n {1*vdd} 155.1n {0*vdd} 175n {0*vdd} 175.1n {1*vdd} 195n {1*vdd} 195.1n {0*vdd} 215n {0*vdd} 215.1n {1*vdd} 235n {1*vdd} 235.1n {0*vdd} 255n {0*vdd} 255.1n {1*vdd} 275n {1*vdd} 275.1n {0*vdd} 295n {0*vdd} 295.1n {1*vdd} 315n {1*vdd} 315.1n {0*vdd} 335n {0*vdd} 335.1n {1*vdd} 355n {1*vdd} 355.1n {0*vdd} 375n {0*vdd} 375.1n {1*vdd} 415n {1*vdd} 415.1n {0*vdd} 455n {0*vdd} 455.1n {1*vdd} 495n {1*vdd} 495.1n {0*vdd} 535n {0*vdd} 535.1n {1*vdd} 575n {1*vdd} 575.1n {0*vdd} 615n {0*vdd} 615.1n {1*vdd} 655n {1*vdd} 655.1n {0*vdd} 695n {0*vdd} 695.1n {1*vdd} 735n {1*vdd} 735.1n {0*vdd} 775n {0*vdd} 775.1n {1*vdd} 815n {1*vdd} 815.1n {0*vdd} 855n {0*vdd} 855.1n {1*vdd} 895n {1*vdd} 895.1n {0*vdd} 935n {0*vdd} 935.1n {1*vdd} 975n {1*vdd} 975.1n {0*vdd} 995n {0*vdd} 995.1n {1*vdd} 1015n {1*vdd} 1015.1n {0*vdd} 1035n {0*vdd} 1035.1n {1*vdd} 1055n {1*vdd} 1055.1n {0*vdd} 1075n {0*vdd} 1075.1n {1*vdd} 1095n {1*vdd} 1095.1n {0*vdd} 1115n {0*vdd} 1115.1n {1*vdd} 1135n {1*vdd} 1135.1n {0*vdd} 1155n {0*vdd} 1155.1n {1*vdd} 1175n {1*vdd} 1175.1n {0*vdd} 1195n {0*vdd} 1195.1n {1*vdd} 1215n {1*vdd} 1215.1n {0*vdd} 1235n {0*vdd} 1235.1n {1*vdd} 1255n {1*vdd} 1255.1n {0*vdd} 1275n {0*vdd} 1275.1n {1*vdd} 1295n {1*vdd} 1295.1n {0*vdd})
vnext_d10 next_d10 0 pwl(0 {0*vdd} 15n {0*vdd} 15.1n {1*vdd} 55n {1*vdd} 55.1n {0*vdd} 75n {0*vdd} 75.1n {1*vdd} 95n {1*vdd} 95.1n {0*vdd} 115n {0*vdd} 115.1n {1*vdd} 135n {1*vdd} 135.1n {0*vdd} 155n {0*vdd} 155.1n {1*vdd} 175n {1*vdd} 175.1n {0*vdd} 195n {0*vdd} 195.1n {1*vdd} 215n {1*vdd} 215.1n {0*vdd} 235n {0*vdd} 235.1n {1*vdd} 255n {1*vdd} 255.1n {0*vdd} 275n {0*vdd} 275.1n {1*vdd} 295n {1*vdd} 295.1n {0*vdd} 315n {0*vdd} 315.1n {1*vdd} 335n {1*vdd} 335.1n {0*vdd} 355n {0*vdd} 355.1n {1*vdd} 375n {1*vdd} 375.1n {0*vdd} 415n {0*vdd} 415.1n {1*vdd} 455n {1*vdd} 455.1n {0*vdd} 495n {0*vdd} 495.1n {1*vdd} 535n {1*vdd} 535.1n {0*vdd} 575n {0*vdd} 575.1n {1*vdd} 615n {1*vdd} 615.1n {0*vdd} 655n {0*vdd} 655.1n {1*vdd} 695n {1*vdd} 695.1n {0*vdd} 735n {0*vdd} 735.1n {1*vdd} 775n {1*vdd} 775.1n {0*vdd} 815n {0*vdd} 815.1n {1*vdd} 855n {1*vdd} 855.1n {0*vdd} 895n {0*vdd} 895.1n {1*vdd} 935n {1*vdd} 935.1n {0*vdd} 975n {0*vdd} 975.1n {1*vdd} 995n {1*vdd} 995.1n {0*vdd} 1015n {0*vdd} 1015.1n {1*vdd} 1035n {1*vdd} 1035.1n {0*vdd} 1055n {0*vdd} 1055.1n {1*vdd} 1075n {1*vdd} 1075.1n {0*vdd} 1095n {0*vdd} 1095.1n {1*vdd} 1115n {1*vdd} 1115.1n {0*vdd} 1135n {0*vdd} 1135.1n {1*vdd} 1155n {1*vdd} 1155.1n {0*vdd} 1175n {0*vdd} 1175.1n {1*vdd} 1195n {1*vdd} 1195.1n {0*vdd} 1215n {0*vdd} 1215.1n {1*vdd} 1235n {1*vdd} 1235.1n {0*vdd} 1255n {0*vdd} 1255.1n {1*vdd} 1275n {1*vdd} 1275.1n {0*vdd} 1295n {0*vdd} 1295.1n {1*vdd})
vnext_d11 next_d11 0 pwl(0 {0*vdd} 15n {0*vdd} 15.1n {1*vdd} 35n {1*vdd} 35.1n {0*vdd} 55n {0*vdd} 55.1n {1*vdd} 75n {1*vdd} 75.1n {0*vdd} 95n {0*vdd} 95.1n {1*vdd} 115n {1*vdd} 115.1n {0*vdd} 135n {0*vdd} 135.1n {1*vdd} 155n {1*vdd} 155.1n {0*vdd} 175n {0*vdd} 175.1n {1*vdd} 195n {1*vdd} 195.1n {0*vdd} 215n {0*vdd} 215.1n {1*vdd} 235n {1*vdd} 235.1n {0*vdd} 255n {0*vdd} 255.1n {1*vdd} 275n {1*vdd} 275.1n {0*vdd} 295n {0*vdd} 295.1n {1*vdd} 315n {1*vdd} 315.1n {0*vdd} 335n {0*vdd} 335.1n {1*vdd} 355n {1*vdd} 355.1n {0*vdd} 375n {0*vdd} 375.1n {1*vdd} 415n {1*vdd} 415.1n {0*vdd} 455n {0*vdd} 455.1n {1*vdd} 495n {1*vdd} 495.1n {0*vdd} 535n {0*vdd} 535.1n {1*vdd} 575n {1*vdd} 575.1n {0*vdd} 615n {0*vdd} 615.1n {1*vdd} 655n {1*vdd} 655.1n {0*vdd} 695n {0*vdd} 695.1n {1*vdd} 735n {1*vdd} 735.1n {0*vdd} 775n {0*vdd} 775.1n {1*vdd} 815n {1*vdd} 815.1n {0*vdd} 855n {0*vdd} 855.1n {1*vdd} 895n {1*vdd} 895.1n {0*vdd} 935n {0*vdd} 935.1n {1*vdd} 975n {1*vdd} 975.1n {0*vdd} 995n {0*vdd} 995.1n {1*vdd} 1015n {1*vdd} 1015.1n {0*vdd} 1035n {0*vdd} 1035.1n {1*vdd} 1055n {1*vdd} 1055.1n {0*vdd} 1075n {0*vdd} 1075.1n {1*vdd} 1095n {1*vdd} 1095.1n {0*vdd} 1115n {0*vdd} 1115.1n {1*vdd} 1135n {1*vdd} 1135.1n {0*vdd} 1155n {0*vdd} 1155.1n {1*vdd} 1175n {1*vdd} 1175.1n {0*vdd} 1195n {0*vdd} 1195.1n {1*vdd} 1215n {1*vdd} 1215.1n {0*vdd} 1235n {0*vdd} 1235.1n {1*vdd} 1255n {1*vdd} 1255.1n {0*vdd} 1275n {0*vdd} 1275.1n {1*vdd} 1295n {1*vdd} 1295.1n {0*vdd})
vnext_d12 next_d12 0 pwl(0 {1*vdd} 15n {1*vdd} 15.1n {0*vdd} 35n {0*vdd} 35.1n {1*vdd} 55n {1*vdd} 55.1n {0*vdd} 75n {0*vdd} 75.1n {1*vdd} 95n {1*vdd} 95.1n {0*vdd} 115n {0*vdd} 115.1n {1*vdd} 135n {1*vdd} 135.1n {0*vdd} 155n {0*vdd} 155.1n {1*vdd} 175n {1*vdd} 175.1n {0*vdd} 195n {0*vdd} 195.1n {1*vdd} 215n {1*vdd} 215.1n {0*vdd} 235n {0*vdd} 235.1n {1*vdd} 255n {1*vdd} 255.1n {0*vdd} 275n {0*vdd} 275.1n {1*vdd} 295n {1*vdd} 295.1n {0*vdd} 315n {0*vdd} 315.1n {1*vdd} 335n {1*vdd} 335.1n {0*vdd} 355n {0*vdd} 355.1n {1*vdd} 395n {1*vdd} 395.1n {0*vdd} 435n {0*vdd} 435.1n {1*vdd} 475n {1*vdd} 475.1n {0*vdd} 515n {0*vdd} 515.1n {1*vdd} 555n {1*vdd} 555.1n {0*vdd} 595n {0*vdd} 595.1n {1*vdd} 635n {1*vdd} 635.1n {0*vdd} 675n {0*vdd} 675.1n {1*vdd} 715n {1*vdd} 715.1n {0*vdd} 755n {0*vdd} 755.1n {1*vdd} 795n {1*vdd} 795.1n {0*vdd} 835n {0*vdd} 835.1n {1*vdd} 875n {1*vdd} 875.1n {0*vdd} 915n {0*vdd} 915.1n {1*vdd} 955n {1*vdd} 955.1n {0*vdd} 975n {0*vdd} 975.1n {1*vdd} 995n {1*vdd} 995.1n {0*vdd} 1015n {0*vdd} 1015.1n {1*vdd} 1035n {1*vdd} 1035.1n {0*vdd} 1055n {0*vdd} 1055.1n {1*vdd} 1075n {1*vdd} 1075.1n {0*vdd} 1095n {0*vdd} 1095.1n {1*vdd} 1115n {1*vdd} 1115.1n {0*vdd} 1135n {0*vdd} 1135.1n {1*vdd} 1155n {1*vdd} 1155.1n {0*vdd} 1175n {0*vdd} 1175.1n {1*vdd} 1195n {1*vdd} 1195.1n {0*vdd} 1215n {0*vdd} 1215.1n {1*vdd} 1235n {1*vdd} 1235.1n {0*vdd} 1255n {0*vdd} 1255.1n {1*vdd} 1275n {1*vdd} 1275.1n {0*vdd} 1295n {0*vdd} 1295.1n {1*vdd})
vnext_d13 next_d13 0 pwl(0 {1*vdd} 15n {1*vdd} 15.1n {0*vdd} 55n {0*vdd} 55.1n {1*vdd} 75n {1*vdd} 75.1n {0*vdd} 95n {0*vdd} 95.1n {1*vdd} 115n {1*vdd} 115.1n {0*vdd} 135n {0*vdd} 135.1n {1*vdd} 155n {1*vdd} 155.1n {0*vdd} 175n {0*vdd} 175.1n {1*vdd} 195n {1*vdd} 195.1n {0*vdd} 215n {0*vdd} 215.1n {1*vdd} 235n {1*vdd} 235.1n {0*vdd} 255n {0*vdd} 255.1n {1*vdd} 275n {1*vdd} 275.1n {0*vdd} 295n {0*vdd} 295.1n {1*vdd} 315n {1*vdd} 315.1n {0*vdd} 335n {0*vdd} 335.1n {1*vdd} 355n {1*vdd} 355.1n {0*vdd} 395n {0*vdd} 395.1n {1*vdd} 435n {1*vdd} 435.1n {0*vdd} 475n {0*vdd} 475.1n {1*vdd} 515n {1*vdd} 515.1n {0*vdd} 555n {0*vdd} 555.1n {1*vdd} 595n {1*vdd} 595.1n {0*vdd} 635n {0*vdd} 635.1n {1*vdd} 675n {1*vdd} 675.1n {0*vdd} 715n {0*vdd} 715.1n {1*vdd} 755n {1*vdd} 755.1n {0*vdd} 795n {0*vdd} 795.1n {1*vdd} 835n {1*vdd} 835.1n {0*vdd} 875n {0*vdd} 875.1n {1*vdd} 915n {1*vdd} 915.1n {0*vdd} 955n {0*vdd} 955.1n {1*vdd} 975n {1*vdd} 975.1n {0*vdd} 995n {0*vdd} 995.1n {1*vdd} 1015n {1*vdd} 1015.1n {0*vdd} 1035n {0*vdd} 1035.1n {1*vdd} 1055n {1*vdd} 1055.1n {0*vdd} 1075n {0*vdd} 1075.1n {1*vdd} 1095n {1*vdd} 1095.1n {0*vdd} 1115n {0*vdd} 1115.1n {1*vdd} 1135n {1*vdd} 1135.1n {0*vdd} 1155n {0*vdd} 1155.1n {1*vdd} 1175n {1*vdd} 1175.1n {0*vdd} 1195n {0*vdd} 1195.1n {1*vdd} 1215n {1*vdd} 1215.1n {0*vdd} 1235n {0*vdd} 1235.1n {1*vdd} 1255n {1*vdd} 1255.1n {0*vdd} 1275n {0*vdd} 1275.1n {1*vdd} 1295n {1*vdd} 1295.1n {0*vdd})
vnext_d14 next_d14 0 pwl(0 {1*vdd} 15n {1*vdd} 15.1n {0*vdd} 35n {0*vdd} 35.1n {1*vdd} 55n {1*vdd} 55.1n {0*vdd} 75n {0*vdd} 75.1n {1*vdd} 95n {1*vdd} 95.1n {0*vdd} 115n {0*vdd} 115.1n {1*vdd} 135n {1*vdd} 135.1n {0*vdd} 155n {0*vdd} 155.1n {1*vdd} 175n {1*vdd} 175.1n {0*vdd} 195n {0*vdd} 195.1n {1*vdd} 215n {1*vdd} 215.1n {0*vdd} 235n {0*vdd} 235.1n {1*vdd} 255n {1*vdd} 255.1n {0*vdd} 275n {0*vdd} 275.1n {1*vdd} 295n {1*vdd} 295.1n {0*vdd} 315n {0*vdd} 315.1n {1*vdd} 335n {1*vdd} 335.1n {0*vdd} 355n {0*vdd} 355.1n {1*vdd} 395n {1*vdd} 395.1n {0*vdd} 435n {0*vdd} 435.1n {1*vdd} 475n {1*vdd} 475.1n {0*vdd} 515n {0*vdd} 515.1n {1*vdd} 555n {1*vdd} 555.1n {0*vdd} 595n {0*vdd} 595.1n {1*vdd} 635n {1*vdd} 635.1n {0*vdd} 675n {0*vdd} 675.1n {1*vdd} 715n {1*vdd} 715.1n {0*vdd} 755n {0*vdd} 755.1n {1*vdd} 795n {1*vdd} 795.1n {0*vdd} 835n {0*vdd} 835.1n {1*vdd} 875n {1*vdd} 875.1n {0*vdd} 915n {0*vdd} 915.1n {1*vdd} 955n {1*vdd} 955.1n {0*vdd} 975n {0*vdd} 975.1n {1*vdd} 995n {1*vdd} 995.1n {0*vdd} 1015n {0*vdd} 1015.1n {1*vdd} 1035n {1*vdd} 1035.1n {0*vdd} 1055n {0*vdd} 1055.1n {1*vdd} 1075n {1*vdd} 1075.1n {0*vdd} 1095n {0*vdd} 1095.1n {1*vdd} 1115n {1*vdd} 1115.1n {0*vdd} 1135n {0*vdd} 1135.1n {1*vdd} 1155n {1*vdd} 1155.1n {0*vdd} 1175n {0*vdd} 1175.1n {1*vdd} 1195n {1*vdd} 1195.1n {0*vdd} 1215n {0*vdd} 1215.1n {1*vdd} 1235n {1*vdd} 1235.1n {0*vdd} 1255n {0*vdd} 1255.1n {1*vdd} 1275n {1*vdd} 1275.1n {0*vdd} 1295n {0*vdd} 1295.1n {1*vdd})
vnext_d15 next_d15 0 pwl(0 {1*vdd} 15n {1*vdd} 15.1n {0*vdd} 55n {0*vdd} 55.1n {1*vdd} 75n {1*vdd} 75.1n {0*vdd} 95n {0*vdd} 95.1n {1*vdd} 115n {1*vdd} 115.1n {0*vdd} 135n {0*vdd} 135.1n {1*vdd} 155n {1*vdd} 155.1n {0*vdd} 175n {0*vdd} 175.1n {1*vdd} 195n {1*vdd} 195.1n {0*vdd} 215n {0*vdd} 215.1n {1*vdd} 235n {1*vdd} 235.1n {0*vdd} 255n {0*vdd} 255.1n {1*vdd} 275n {1*vdd} 275.1n {0*vdd} 295n {0*vdd} 295.1n {1*vdd} 315n {1*vdd} 315.1n {0*vdd} 335n {0*vdd} 335.1n {1*vdd} 355n {1*vdd} 355.1n {0*vdd} 395n {0*vdd} 395.1n {1*vdd} 435n {1*vdd} 435.1n {0*vdd} 475n {0*vdd} 475.1n {1*vdd} 515n {1*vdd} 515.1n {0*vdd} 555n {0*vdd} 555.1n {1*vdd} 595n {1*vdd} 595.1n {0*vdd} 635n {0*vdd} 635.1n {1*vdd} 675n {1*vdd} 675.1n {0*vdd} 715n {0*vdd} 715.1n {1*vdd} 755n {1*vdd} 755.1n {0*vdd} 795n {0*vdd} 795.1n {1*vdd} 835n {1*vdd} 835.1n {0*vdd} 875n {0*vdd} 875.1n {1*vdd} 915n {1*vdd} 915.1n {0*vdd} 955n {0*vdd} 955.1n {1*vdd} 975n {1*vdd} 975.1n {0*vdd} 995n {0*vdd} 995.1n {1*vdd} 1015n {1*vdd} 1015.1n {0*vdd} 1035n {0*vdd} 1035.1n {1*vdd} 1055n {1*vdd} 1055.1n {0*vdd} 1075n {0*vdd} 1075.1n {1*vdd} 1095n {1*vdd} 1095.1n {0*vdd} 1115n {0*vdd} 1115.1n {1*vdd} 1135n {1*vdd} 1135.1n {0*vdd} 1155n {0*vdd} 1155.1n {1*vdd} 1175n {1*vdd} 1175.1n {0*vdd} 1195n {0*vdd} 1195.1n {1*vdd} 1215n {1*vdd} 1215.1n {0*vdd} 1235n {0*vdd} 1235.1n {1*vdd} 1255n {1*vdd} 1255.1n {0*vdd} 1275n {0*vdd} 1275.1n {1*vdd} 1295n {1*vdd} 1295.1n {0*vdd})
