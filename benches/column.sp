glasense column write and read
.include $ROOT/cells/glasense_core.spice
.include $ROOT/cells/glasense_column.spice

* supplies, one a group, ramped from zero
VVDDA vdda 0 pwl(0 0 0.5n {vdd})
VVDDO vddo 0 pwl(0 0 0.5n {vdd})
VVDDW vddw 0 pwl(0 0 0.5n {vdd})
VVDDC vddc 0 pwl(0 0 0.5n {vdd})
VVDDM vddm 0 pwl(0 0 0.5n {vdd})
VVDDD vddd 0 pwl(0 0 0.5n {vdd})
VVDDI vddi 0 pwl(0 0 0.5n {vdd})

* clock and inputs through 1 kOhm
VCLK clk_src 0 pwl(0 0 2.500n 0 2.550n {vdd} 5.000n {vdd} 5.050n 0 7.500n 0 7.550n {vdd} 10.000n {vdd} 10.050n 0 12.500n 0 12.550n {vdd} 15.000n {vdd} 15.050n 0 17.500n 0 17.550n {vdd} 20.000n {vdd} 20.050n 0 22.500n 0 22.550n {vdd} 25.000n {vdd} 25.050n 0 27.500n 0 27.550n {vdd} 30.000n {vdd} 30.050n 0 32.500n 0 32.550n {vdd} 35.000n {vdd} 35.050n 0 37.500n 0 37.550n {vdd} 40.000n {vdd} 40.050n 0 42.500n 0 42.550n {vdd} 45.000n {vdd} 45.050n 0 47.500n 0 47.550n {vdd} 50.000n {vdd} 50.050n 0 52.500n 0 52.550n {vdd} 55.000n {vdd} 55.050n 0 57.500n 0 57.550n {vdd} 60.000n {vdd} 60.050n 0 62.500n 0 62.550n {vdd} 65.000n {vdd} 65.050n 0 67.500n 0 67.550n {vdd} 70.000n {vdd} 70.050n 0 72.500n 0 72.550n {vdd} 75.000n {vdd} 75.050n 0 77.500n 0 77.550n {vdd} 80.000n {vdd} 80.050n 0 82.500n 0 82.550n {vdd} 85.000n {vdd} 85.050n 0 87.500n 0 87.550n {vdd} 90.000n {vdd} 90.050n 0 92.500n 0 92.550n {vdd} 95.000n {vdd} 95.050n 0 97.500n 0 97.550n {vdd} 100.000n {vdd} 100.050n 0 102.500n 0 102.550n {vdd} 105.000n {vdd} 105.050n 0 107.500n 0 107.550n {vdd} 110.000n {vdd} 110.050n 0 112.500n 0 112.550n {vdd} 115.000n {vdd} 115.050n 0 117.500n 0 117.550n {vdd} 120.000n {vdd} 120.050n 0 122.500n 0 122.550n {vdd} 125.000n {vdd} 125.050n 0 127.500n 0 127.550n {vdd} 130.000n {vdd} 130.050n 0 132.500n 0 132.550n {vdd} 135.000n {vdd} 135.050n 0 137.500n 0 137.550n {vdd} 140.000n {vdd} 140.050n 0 142.500n 0 142.550n {vdd} 145.000n {vdd} 145.050n 0 147.500n 0 147.550n {vdd} 150.000n {vdd} 150.050n 0 152.500n 0 152.550n {vdd} 155.000n {vdd} 155.050n 0 157.500n 0 157.550n {vdd} 160.000n {vdd} 160.050n 0 162.500n 0 162.550n {vdd} 165.000n {vdd} 165.050n 0 167.500n 0 167.550n {vdd} 170.000n {vdd} 170.050n 0 172.500n 0 172.550n {vdd} 175.000n {vdd} 175.050n 0 177.500n 0 177.550n {vdd} 180.000n {vdd} 180.050n 0 182.500n 0 182.550n {vdd} 185.000n {vdd} 185.050n 0 187.500n 0 187.550n {vdd} 190.000n {vdd} 190.050n 0 192.500n 0 192.550n {vdd} 195.000n {vdd} 195.050n 0 197.500n 0 197.550n {vdd} 200.000n {vdd} 200.050n 0 202.500n 0 202.550n {vdd} 205.000n {vdd} 205.050n 0 207.500n 0 207.550n {vdd} 210.000n {vdd} 210.050n 0 212.500n 0 212.550n {vdd} 215.000n {vdd} 215.050n 0 217.500n 0 217.550n {vdd} 220.000n {vdd} 220.050n 0 222.500n 0 222.550n {vdd} 225.000n {vdd} 225.050n 0 227.500n 0 227.550n {vdd} 230.000n {vdd} 230.050n 0 232.500n 0 232.550n {vdd} 235.000n {vdd} 235.050n 0 237.500n 0 237.550n {vdd} 240.000n {vdd} 240.050n 0 242.500n 0 242.550n {vdd} 245.000n {vdd} 245.050n 0 247.500n 0 247.550n {vdd} 250.000n {vdd} 250.050n 0 252.500n 0 252.550n {vdd} 255.000n {vdd} 255.050n 0 257.500n 0 257.550n {vdd} 260.000n {vdd} 260.050n 0 262.500n 0 262.550n {vdd} 265.000n {vdd} 265.050n 0 267.500n 0 267.550n {vdd} 270.000n {vdd} 270.050n 0 272.500n 0 272.550n {vdd} 275.000n {vdd} 275.050n 0 277.500n 0 277.550n {vdd} 280.000n {vdd} 280.050n 0 282.500n 0 282.550n {vdd} 285.000n {vdd} 285.050n 0 287.500n 0 287.550n {vdd} 290.000n {vdd} 290.050n 0 292.500n 0 292.550n {vdd} 295.000n {vdd} 295.050n 0 297.500n 0 297.550n {vdd} 300.000n {vdd} 300.050n 0 302.500n 0 302.550n {vdd} 305.000n {vdd} 305.050n 0 307.500n 0 307.550n {vdd} 310.000n {vdd} 310.050n 0 312.500n 0 312.550n {vdd} 315.000n {vdd} 315.050n 0 317.500n 0 317.550n {vdd} 320.000n {vdd} 320.050n 0 322.500n 0 322.550n {vdd} 325.000n {vdd} 325.050n 0 327.500n 0 327.550n {vdd} 330.000n {vdd} 330.050n 0 332.500n 0 332.550n {vdd} 335.000n {vdd} 335.050n 0 337.500n 0 337.550n {vdd} 340.000n {vdd} 340.050n 0 342.500n 0 342.550n {vdd} 345.000n {vdd} 345.050n 0 347.500n 0 347.550n {vdd} 350.000n {vdd} 350.050n 0 352.500n 0 352.550n {vdd} 355.000n {vdd} 355.050n 0 357.500n 0 357.550n {vdd} 360.000n {vdd} 360.050n 0 362.500n 0 362.550n {vdd} 365.000n {vdd} 365.050n 0 367.500n 0 367.550n {vdd} 370.000n {vdd} 370.050n 0 372.500n 0 372.550n {vdd} 375.000n {vdd} 375.050n 0 377.500n 0 377.550n {vdd} 380.000n {vdd} 380.050n 0 382.500n 0 382.550n {vdd} 385.000n {vdd} 385.050n 0 387.500n 0 387.550n {vdd} 390.000n {vdd} 390.050n 0 392.500n 0 392.550n {vdd} 395.000n {vdd} 395.050n 0 397.500n 0 397.550n {vdd} 400.000n {vdd} 400.050n 0 402.500n 0 402.550n {vdd} 405.000n {vdd} 405.050n 0 407.500n 0 407.550n {vdd} 410.000n {vdd} 410.050n 0 412.500n 0 412.550n {vdd} 415.000n {vdd} 415.050n 0 417.500n 0 417.550n {vdd} 420.000n {vdd} 420.050n 0 422.500n 0 422.550n {vdd} 425.000n {vdd} 425.050n 0 427.500n 0 427.550n {vdd} 430.000n {vdd} 430.050n 0 432.500n 0 432.550n {vdd} 435.000n {vdd} 435.050n 0 437.500n 0 437.550n {vdd} 440.000n {vdd} 440.050n 0 442.500n 0 442.550n {vdd} 445.000n {vdd} 445.050n 0 447.500n 0 447.550n {vdd} 450.000n {vdd} 450.050n 0 452.500n 0 452.550n {vdd} 455.000n {vdd} 455.050n 0 457.500n 0 457.550n {vdd} 460.000n {vdd} 460.050n 0 462.500n 0 462.550n {vdd} 465.000n {vdd} 465.050n 0 467.500n 0 467.550n {vdd} 470.000n {vdd} 470.050n 0 472.500n 0 472.550n {vdd} 475.000n {vdd} 475.050n 0 477.500n 0 477.550n {vdd} 480.000n {vdd} 480.050n 0 482.500n 0 482.550n {vdd} 485.000n {vdd} 485.050n 0 487.500n 0 487.550n {vdd} 490.000n {vdd} 490.050n 0 492.500n 0 492.550n {vdd} 495.000n {vdd} 495.050n 0 497.500n 0 497.550n {vdd} 500.000n {vdd} 500.050n 0 502.500n 0 502.550n {vdd} 505.000n {vdd} 505.050n 0 507.500n 0 507.550n {vdd} 510.000n {vdd} 510.050n 0 512.500n 0 512.550n {vdd} 515.000n {vdd} 515.050n 0 517.500n 0 517.550n {vdd} 520.000n {vdd} 520.050n 0 522.500n 0 522.550n {vdd} 525.000n {vdd} 525.050n 0 527.500n 0 527.550n {vdd} 530.000n {vdd} 530.050n 0 532.500n 0 532.550n {vdd} 535.000n {vdd} 535.050n 0 537.500n 0 537.550n {vdd} 540.000n {vdd} 540.050n 0 542.500n 0 542.550n {vdd} 545.000n {vdd} 545.050n 0 547.500n 0 547.550n {vdd} 550.000n {vdd} 550.050n 0 552.500n 0 552.550n {vdd} 555.000n {vdd} 555.050n 0 557.500n 0 557.550n {vdd} 560.000n {vdd} 560.050n 0 562.500n 0 562.550n {vdd} 565.000n {vdd} 565.050n 0 567.500n 0 567.550n {vdd} 570.000n {vdd} 570.050n 0 572.500n 0 572.550n {vdd} 575.000n {vdd} 575.050n 0 577.500n 0 577.550n {vdd} 580.000n {vdd} 580.050n 0)
RCLK clk_src clk 1k
VRD rd_src 0 pwl(0.000n {0*vdd} 90.500n {0*vdd} 90.550n {1*vdd} 95.500n {1*vdd} 95.550n {0*vdd} 100.500n {0*vdd} 100.550n {1*vdd} 105.500n {1*vdd} 105.550n {0*vdd} 110.500n {0*vdd} 110.550n {1*vdd} 115.500n {1*vdd} 115.550n {0*vdd} 120.500n {0*vdd} 120.550n {1*vdd} 125.500n {1*vdd} 125.550n {0*vdd} 130.500n {0*vdd} 130.550n {1*vdd} 135.500n {1*vdd} 135.550n {0*vdd} 140.500n {0*vdd} 140.550n {1*vdd} 145.500n {1*vdd} 145.550n {0*vdd} 150.500n {0*vdd} 150.550n {1*vdd} 155.500n {1*vdd} 155.550n {0*vdd} 160.500n {0*vdd} 160.550n {1*vdd} 165.500n {1*vdd} 165.550n {0*vdd} 170.500n {0*vdd} 170.550n {1*vdd} 175.500n {1*vdd} 175.550n {0*vdd} 180.500n {0*vdd} 180.550n {1*vdd} 185.500n {1*vdd} 185.550n {0*vdd} 190.500n {0*vdd} 190.550n {1*vdd} 195.500n {1*vdd} 195.550n {0*vdd} 200.500n {0*vdd} 200.550n {1*vdd} 205.500n {1*vdd} 205.550n {0*vdd} 210.500n {0*vdd} 210.550n {1*vdd} 215.500n {1*vdd} 215.550n {0*vdd} 220.500n {0*vdd} 220.550n {1*vdd} 225.500n {1*vdd} 225.550n {0*vdd} 230.500n {0*vdd} 230.550n {1*vdd} 235.500n {1*vdd} 235.550n {0*vdd} 240.500n {0*vdd} 240.550n {1*vdd} 245.500n {1*vdd} 245.550n {0*vdd} 330.500n {0*vdd} 330.550n {1*vdd} 335.500n {1*vdd} 335.550n {0*vdd} 340.500n {0*vdd} 340.550n {1*vdd} 345.500n {1*vdd} 345.550n {0*vdd} 350.500n {0*vdd} 350.550n {1*vdd} 355.500n {1*vdd} 355.550n {0*vdd} 360.500n {0*vdd} 360.550n {1*vdd} 365.500n {1*vdd} 365.550n {0*vdd} 370.500n {0*vdd} 370.550n {1*vdd} 375.500n {1*vdd} 375.550n {0*vdd} 380.500n {0*vdd} 380.550n {1*vdd} 385.500n {1*vdd} 385.550n {0*vdd} 390.500n {0*vdd} 390.550n {1*vdd} 395.500n {1*vdd} 395.550n {0*vdd} 400.500n {0*vdd} 400.550n {1*vdd} 405.500n {1*vdd} 405.550n {0*vdd} 410.500n {0*vdd} 410.550n {1*vdd} 415.500n {1*vdd} 415.550n {0*vdd} 420.500n {0*vdd} 420.550n {1*vdd} 425.500n {1*vdd} 425.550n {0*vdd} 430.500n {0*vdd} 430.550n {1*vdd} 435.500n {1*vdd} 435.550n {0*vdd} 440.500n {0*vdd} 440.550n {1*vdd} 445.500n {1*vdd} 445.550n {0*vdd} 450.500n {0*vdd} 450.550n {1*vdd} 455.500n {1*vdd} 455.550n {0*vdd} 460.500n {0*vdd} 460.550n {1*vdd} 465.500n {1*vdd} 465.550n {0*vdd} 470.500n {0*vdd} 470.550n {1*vdd} 475.500n {1*vdd} 475.550n {0*vdd} 480.500n {0*vdd} 480.550n {1*vdd} 485.500n {1*vdd} 485.550n {0*vdd} 490.500n {0*vdd} 490.550n {1*vdd} 570.500n {1*vdd} 570.550n {0*vdd})
RRD rd_src rd 1k
VWR wr_src 0 pwl(0.000n {0*vdd} 10.500n {0*vdd} 10.550n {1*vdd} 90.500n {1*vdd} 90.550n {0*vdd} 250.500n {0*vdd} 250.550n {1*vdd} 330.500n {1*vdd} 330.550n {0*vdd})
RWR wr_src wr 1k
VD d_src 0 pwl(0.000n {0*vdd} 15.500n {0*vdd} 15.550n {1*vdd} 20.500n {1*vdd} 20.550n {0*vdd} 25.500n {0*vdd} 25.550n {1*vdd} 30.500n {1*vdd} 30.550n {0*vdd} 35.500n {0*vdd} 35.550n {1*vdd} 40.500n {1*vdd} 40.550n {0*vdd} 45.500n {0*vdd} 45.550n {1*vdd} 50.500n {1*vdd} 50.550n {0*vdd} 55.500n {0*vdd} 55.550n {1*vdd} 60.500n {1*vdd} 60.550n {0*vdd} 65.500n {0*vdd} 65.550n {1*vdd} 70.500n {1*vdd} 70.550n {0*vdd} 75.500n {0*vdd} 75.550n {1*vdd} 80.500n {1*vdd} 80.550n {0*vdd} 85.500n {0*vdd} 85.550n {1*vdd} 90.500n {1*vdd} 90.550n {0*vdd} 250.500n {0*vdd} 250.550n {1*vdd} 255.500n {1*vdd} 255.550n {0*vdd} 260.500n {0*vdd} 260.550n {1*vdd} 265.500n {1*vdd} 265.550n {0*vdd} 270.500n {0*vdd} 270.550n {1*vdd} 275.500n {1*vdd} 275.550n {0*vdd} 280.500n {0*vdd} 280.550n {1*vdd} 285.500n {1*vdd} 285.550n {0*vdd} 290.500n {0*vdd} 290.550n {1*vdd} 295.500n {1*vdd} 295.550n {0*vdd} 300.500n {0*vdd} 300.550n {1*vdd} 305.500n {1*vdd} 305.550n {0*vdd} 310.500n {0*vdd} 310.550n {1*vdd} 315.500n {1*vdd} 315.550n {0*vdd} 320.500n {0*vdd} 320.550n {1*vdd} 325.500n {1*vdd} 325.550n {0*vdd})
RD d_src d 1k
VTM tm_src 0 pwl(0.000n {0*vdd})
RTM tm_src tm 1k
VSIGN sign_src 0 pwl(0.000n {0*vdd})
RSIGN sign_src sign 1k
VMAG0 mag0_src 0 pwl(0.000n {0*vdd})
RMAG0 mag0_src mag0 1k
VMAG1 mag1_src 0 pwl(0.000n {0*vdd})
RMAG1 mag1_src mag1 1k
VMAG2 mag2_src 0 pwl(0.000n {0*vdd})
RMAG2 mag2_src mag2 1k
VMAG3 mag3_src 0 pwl(0.000n {0*vdd})
RMAG3 mag3_src mag3 1k
VBYP byp_src 0 pwl(0.000n {0*vdd})
RBYP byp_src byp 1k
VRS0 rs0_src 0 pwl(0.000n {0*vdd} 10.500n {0*vdd} 10.550n {1*vdd} 15.500n {1*vdd} 15.550n {0*vdd} 90.500n {0*vdd} 90.550n {1*vdd} 95.500n {1*vdd} 95.550n {0*vdd} 250.500n {0*vdd} 250.550n {1*vdd} 255.500n {1*vdd} 255.550n {0*vdd} 330.500n {0*vdd} 330.550n {1*vdd} 335.500n {1*vdd} 335.550n {0*vdd} 490.500n {0*vdd} 490.550n {1*vdd} 495.500n {1*vdd} 495.550n {0*vdd})
RRS0 rs0_src rs0 1k
VRS1 rs1_src 0 pwl(0.000n {0*vdd} 15.500n {0*vdd} 15.550n {1*vdd} 20.500n {1*vdd} 20.550n {0*vdd} 100.500n {0*vdd} 100.550n {1*vdd} 105.500n {1*vdd} 105.550n {0*vdd} 255.500n {0*vdd} 255.550n {1*vdd} 260.500n {1*vdd} 260.550n {0*vdd} 340.500n {0*vdd} 340.550n {1*vdd} 345.500n {1*vdd} 345.550n {0*vdd} 495.500n {0*vdd} 495.550n {1*vdd} 500.500n {1*vdd} 500.550n {0*vdd})
RRS1 rs1_src rs1 1k
VRS2 rs2_src 0 pwl(0.000n {0*vdd} 20.500n {0*vdd} 20.550n {1*vdd} 25.500n {1*vdd} 25.550n {0*vdd} 110.500n {0*vdd} 110.550n {1*vdd} 115.500n {1*vdd} 115.550n {0*vdd} 260.500n {0*vdd} 260.550n {1*vdd} 265.500n {1*vdd} 265.550n {0*vdd} 350.500n {0*vdd} 350.550n {1*vdd} 355.500n {1*vdd} 355.550n {0*vdd} 500.500n {0*vdd} 500.550n {1*vdd} 505.500n {1*vdd} 505.550n {0*vdd})
RRS2 rs2_src rs2 1k
VRS3 rs3_src 0 pwl(0.000n {0*vdd} 25.500n {0*vdd} 25.550n {1*vdd} 30.500n {1*vdd} 30.550n {0*vdd} 120.500n {0*vdd} 120.550n {1*vdd} 125.500n {1*vdd} 125.550n {0*vdd} 265.500n {0*vdd} 265.550n {1*vdd} 270.500n {1*vdd} 270.550n {0*vdd} 360.500n {0*vdd} 360.550n {1*vdd} 365.500n {1*vdd} 365.550n {0*vdd} 505.500n {0*vdd} 505.550n {1*vdd} 510.500n {1*vdd} 510.550n {0*vdd})
RRS3 rs3_src rs3 1k
VRS4 rs4_src 0 pwl(0.000n {0*vdd} 30.500n {0*vdd} 30.550n {1*vdd} 35.500n {1*vdd} 35.550n {0*vdd} 130.500n {0*vdd} 130.550n {1*vdd} 135.500n {1*vdd} 135.550n {0*vdd} 270.500n {0*vdd} 270.550n {1*vdd} 275.500n {1*vdd} 275.550n {0*vdd} 370.500n {0*vdd} 370.550n {1*vdd} 375.500n {1*vdd} 375.550n {0*vdd} 510.500n {0*vdd} 510.550n {1*vdd} 515.500n {1*vdd} 515.550n {0*vdd})
RRS4 rs4_src rs4 1k
VRS5 rs5_src 0 pwl(0.000n {0*vdd} 35.500n {0*vdd} 35.550n {1*vdd} 40.500n {1*vdd} 40.550n {0*vdd} 140.500n {0*vdd} 140.550n {1*vdd} 145.500n {1*vdd} 145.550n {0*vdd} 275.500n {0*vdd} 275.550n {1*vdd} 280.500n {1*vdd} 280.550n {0*vdd} 380.500n {0*vdd} 380.550n {1*vdd} 385.500n {1*vdd} 385.550n {0*vdd} 515.500n {0*vdd} 515.550n {1*vdd} 520.500n {1*vdd} 520.550n {0*vdd})
RRS5 rs5_src rs5 1k
VRS6 rs6_src 0 pwl(0.000n {0*vdd} 40.500n {0*vdd} 40.550n {1*vdd} 45.500n {1*vdd} 45.550n {0*vdd} 150.500n {0*vdd} 150.550n {1*vdd} 155.500n {1*vdd} 155.550n {0*vdd} 280.500n {0*vdd} 280.550n {1*vdd} 285.500n {1*vdd} 285.550n {0*vdd} 390.500n {0*vdd} 390.550n {1*vdd} 395.500n {1*vdd} 395.550n {0*vdd} 520.500n {0*vdd} 520.550n {1*vdd} 525.500n {1*vdd} 525.550n {0*vdd})
RRS6 rs6_src rs6 1k
VRS7 rs7_src 0 pwl(0.000n {0*vdd} 45.500n {0*vdd} 45.550n {1*vdd} 50.500n {1*vdd} 50.550n {0*vdd} 160.500n {0*vdd} 160.550n {1*vdd} 165.500n {1*vdd} 165.550n {0*vdd} 285.500n {0*vdd} 285.550n {1*vdd} 290.500n {1*vdd} 290.550n {0*vdd} 400.500n {0*vdd} 400.550n {1*vdd} 405.500n {1*vdd} 405.550n {0*vdd} 525.500n {0*vdd} 525.550n {1*vdd} 530.500n {1*vdd} 530.550n {0*vdd})
RRS7 rs7_src rs7 1k
VRS8 rs8_src 0 pwl(0.000n {0*vdd} 50.500n {0*vdd} 50.550n {1*vdd} 55.500n {1*vdd} 55.550n {0*vdd} 170.500n {0*vdd} 170.550n {1*vdd} 175.500n {1*vdd} 175.550n {0*vdd} 290.500n {0*vdd} 290.550n {1*vdd} 295.500n {1*vdd} 295.550n {0*vdd} 410.500n {0*vdd} 410.550n {1*vdd} 415.500n {1*vdd} 415.550n {0*vdd} 530.500n {0*vdd} 530.550n {1*vdd} 535.500n {1*vdd} 535.550n {0*vdd})
RRS8 rs8_src rs8 1k
VRS9 rs9_src 0 pwl(0.000n {0*vdd} 55.500n {0*vdd} 55.550n {1*vdd} 60.500n {1*vdd} 60.550n {0*vdd} 180.500n {0*vdd} 180.550n {1*vdd} 185.500n {1*vdd} 185.550n {0*vdd} 295.500n {0*vdd} 295.550n {1*vdd} 300.500n {1*vdd} 300.550n {0*vdd} 420.500n {0*vdd} 420.550n {1*vdd} 425.500n {1*vdd} 425.550n {0*vdd} 535.500n {0*vdd} 535.550n {1*vdd} 540.500n {1*vdd} 540.550n {0*vdd})
RRS9 rs9_src rs9 1k
VRS10 rs10_src 0 pwl(0.000n {0*vdd} 60.500n {0*vdd} 60.550n {1*vdd} 65.500n {1*vdd} 65.550n {0*vdd} 190.500n {0*vdd} 190.550n {1*vdd} 195.500n {1*vdd} 195.550n {0*vdd} 300.500n {0*vdd} 300.550n {1*vdd} 305.500n {1*vdd} 305.550n {0*vdd} 430.500n {0*vdd} 430.550n {1*vdd} 435.500n {1*vdd} 435.550n {0*vdd} 540.500n {0*vdd} 540.550n {1*vdd} 545.500n {1*vdd} 545.550n {0*vdd})
RRS10 rs10_src rs10 1k
VRS11 rs11_src 0 pwl(0.000n {0*vdd} 65.500n {0*vdd} 65.550n {1*vdd} 70.500n {1*vdd} 70.550n {0*vdd} 200.500n {0*vdd} 200.550n {1*vdd} 205.500n {1*vdd} 205.550n {0*vdd} 305.500n {0*vdd} 305.550n {1*vdd} 310.500n {1*vdd} 310.550n {0*vdd} 440.500n {0*vdd} 440.550n {1*vdd} 445.500n {1*vdd} 445.550n {0*vdd} 545.500n {0*vdd} 545.550n {1*vdd} 550.500n {1*vdd} 550.550n {0*vdd})
RRS11 rs11_src rs11 1k
VRS12 rs12_src 0 pwl(0.000n {0*vdd} 70.500n {0*vdd} 70.550n {1*vdd} 75.500n {1*vdd} 75.550n {0*vdd} 210.500n {0*vdd} 210.550n {1*vdd} 215.500n {1*vdd} 215.550n {0*vdd} 310.500n {0*vdd} 310.550n {1*vdd} 315.500n {1*vdd} 315.550n {0*vdd} 450.500n {0*vdd} 450.550n {1*vdd} 455.500n {1*vdd} 455.550n {0*vdd} 550.500n {0*vdd} 550.550n {1*vdd} 555.500n {1*vdd} 555.550n {0*vdd})
RRS12 rs12_src rs12 1k
VRS13 rs13_src 0 pwl(0.000n {0*vdd} 75.500n {0*vdd} 75.550n {1*vdd} 80.500n {1*vdd} 80.550n {0*vdd} 220.500n {0*vdd} 220.550n {1*vdd} 225.500n {1*vdd} 225.550n {0*vdd} 315.500n {0*vdd} 315.550n {1*vdd} 320.500n {1*vdd} 320.550n {0*vdd} 460.500n {0*vdd} 460.550n {1*vdd} 465.500n {1*vdd} 465.550n {0*vdd} 555.500n {0*vdd} 555.550n {1*vdd} 560.500n {1*vdd} 560.550n {0*vdd})
RRS13 rs13_src rs13 1k
VRS14 rs14_src 0 pwl(0.000n {0*vdd} 80.500n {0*vdd} 80.550n {1*vdd} 85.500n {1*vdd} 85.550n {0*vdd} 230.500n {0*vdd} 230.550n {1*vdd} 235.500n {1*vdd} 235.550n {0*vdd} 320.500n {0*vdd} 320.550n {1*vdd} 325.500n {1*vdd} 325.550n {0*vdd} 470.500n {0*vdd} 470.550n {1*vdd} 475.500n {1*vdd} 475.550n {0*vdd} 560.500n {0*vdd} 560.550n {1*vdd} 565.500n {1*vdd} 565.550n {0*vdd})
RRS14 rs14_src rs14 1k
VRS15 rs15_src 0 pwl(0.000n {0*vdd} 85.500n {0*vdd} 85.550n {1*vdd} 90.500n {1*vdd} 90.550n {0*vdd} 240.500n {0*vdd} 240.550n {1*vdd} 245.500n {1*vdd} 245.550n {0*vdd} 325.500n {0*vdd} 325.550n {1*vdd} 330.500n {1*vdd} 330.550n {0*vdd} 480.500n {0*vdd} 480.550n {1*vdd} 485.500n {1*vdd} 485.550n {0*vdd} 565.500n {0*vdd} 565.550n {1*vdd} 570.500n {1*vdd} 570.550n {0*vdd})
RRS15 rs15_src rs15 1k
VINJ inj_src 0 {inj}
RINJ inj_src inj 200

* column
XCOL clk rd wr rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11 rs12 rs13 rs14 rs15 d dout tm sign mag0 mag1 mag2 mag3 inj byp
+ vdda vddo vddw vddc vddm vddd vddi 0 glasense_column

* next stage on DOUT
XLP dout_b dout vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN dout_b dout 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CLD dout 0 5f

.csparam vdd_c={vdd}
.options klu

.param inj=0
.tran 100p 580.0n
.save v(dout) v(clk) v(xcol.bl) v(xcol.blb) v(xcol.xcore.xsa_gl) v(xcol.xcore.xsa_gr)
.save v(xcol.wl0) v(xcol.wl1) v(xcol.wl2) v(xcol.wl3) v(xcol.wl4) v(xcol.wl5) v(xcol.wl6) v(xcol.wl7) v(xcol.wl8) v(xcol.wl9) v(xcol.wl10) v(xcol.wl11) v(xcol.wl12) v(xcol.wl13) v(xcol.wl14) v(xcol.wl15)
.save i(vVDDA) i(vVDDO) i(vVDDW) i(vVDDC) i(vVDDM) i(vVDDD) i(vVDDI)

.control
run
let errors = 0
let half = vdd_c/2
let q_precharge_amp = 0
let q_output = 0
let q_wordline = 0
let q_control = 0
let wordline_low_max = 0
meas tran dv find v(dout) at=102.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 0 expected 0 at 102.600 ns"
end
meas tran q integ i(vvdda) from=92.500n to=97.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=92.500n to=97.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=92.500n to=97.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=92.500n to=97.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl0) from=95.300n to=97.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=112.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 1 expected 1 at 112.600 ns"
end
meas tran q integ i(vvdda) from=102.500n to=107.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=102.500n to=107.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=102.500n to=107.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=102.500n to=107.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl1) from=105.300n to=107.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=122.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 2 expected 0 at 122.600 ns"
end
meas tran q integ i(vvdda) from=112.500n to=117.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=112.500n to=117.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=112.500n to=117.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=112.500n to=117.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl2) from=115.300n to=117.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=132.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 3 expected 1 at 132.600 ns"
end
meas tran q integ i(vvdda) from=122.500n to=127.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=122.500n to=127.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=122.500n to=127.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=122.500n to=127.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl3) from=125.300n to=127.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=142.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 4 expected 0 at 142.600 ns"
end
meas tran q integ i(vvdda) from=132.500n to=137.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=132.500n to=137.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=132.500n to=137.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=132.500n to=137.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl4) from=135.300n to=137.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=152.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 5 expected 1 at 152.600 ns"
end
meas tran q integ i(vvdda) from=142.500n to=147.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=142.500n to=147.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=142.500n to=147.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=142.500n to=147.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl5) from=145.300n to=147.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=162.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 6 expected 0 at 162.600 ns"
end
meas tran q integ i(vvdda) from=152.500n to=157.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=152.500n to=157.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=152.500n to=157.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=152.500n to=157.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl6) from=155.300n to=157.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=172.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 7 expected 1 at 172.600 ns"
end
meas tran q integ i(vvdda) from=162.500n to=167.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=162.500n to=167.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=162.500n to=167.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=162.500n to=167.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl7) from=165.300n to=167.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=182.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 8 expected 0 at 182.600 ns"
end
meas tran q integ i(vvdda) from=172.500n to=177.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=172.500n to=177.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=172.500n to=177.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=172.500n to=177.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl8) from=175.300n to=177.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=192.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 9 expected 1 at 192.600 ns"
end
meas tran q integ i(vvdda) from=182.500n to=187.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=182.500n to=187.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=182.500n to=187.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=182.500n to=187.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl9) from=185.300n to=187.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=202.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 10 expected 0 at 202.600 ns"
end
meas tran q integ i(vvdda) from=192.500n to=197.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=192.500n to=197.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=192.500n to=197.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=192.500n to=197.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl10) from=195.300n to=197.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=212.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 11 expected 1 at 212.600 ns"
end
meas tran q integ i(vvdda) from=202.500n to=207.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=202.500n to=207.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=202.500n to=207.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=202.500n to=207.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl11) from=205.300n to=207.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=222.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 12 expected 0 at 222.600 ns"
end
meas tran q integ i(vvdda) from=212.500n to=217.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=212.500n to=217.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=212.500n to=217.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=212.500n to=217.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl12) from=215.300n to=217.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=232.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 13 expected 1 at 232.600 ns"
end
meas tran q integ i(vvdda) from=222.500n to=227.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=222.500n to=227.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=222.500n to=227.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=222.500n to=227.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl13) from=225.300n to=227.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=242.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 14 expected 0 at 242.600 ns"
end
meas tran q integ i(vvdda) from=232.500n to=237.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=232.500n to=237.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=232.500n to=237.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=232.500n to=237.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl14) from=235.300n to=237.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=252.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 15 expected 1 at 252.600 ns"
end
meas tran q integ i(vvdda) from=242.500n to=247.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=242.500n to=247.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=242.500n to=247.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=242.500n to=247.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl15) from=245.300n to=247.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=342.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 0 expected 1 at 342.600 ns"
end
meas tran q integ i(vvdda) from=332.500n to=337.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=332.500n to=337.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=332.500n to=337.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=332.500n to=337.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl0) from=335.300n to=337.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=352.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 1 expected 0 at 352.600 ns"
end
meas tran q integ i(vvdda) from=342.500n to=347.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=342.500n to=347.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=342.500n to=347.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=342.500n to=347.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl1) from=345.300n to=347.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=362.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 2 expected 1 at 362.600 ns"
end
meas tran q integ i(vvdda) from=352.500n to=357.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=352.500n to=357.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=352.500n to=357.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=352.500n to=357.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl2) from=355.300n to=357.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=372.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 3 expected 0 at 372.600 ns"
end
meas tran q integ i(vvdda) from=362.500n to=367.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=362.500n to=367.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=362.500n to=367.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=362.500n to=367.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl3) from=365.300n to=367.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=382.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 4 expected 1 at 382.600 ns"
end
meas tran q integ i(vvdda) from=372.500n to=377.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=372.500n to=377.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=372.500n to=377.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=372.500n to=377.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl4) from=375.300n to=377.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=392.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 5 expected 0 at 392.600 ns"
end
meas tran q integ i(vvdda) from=382.500n to=387.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=382.500n to=387.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=382.500n to=387.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=382.500n to=387.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl5) from=385.300n to=387.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=402.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 6 expected 1 at 402.600 ns"
end
meas tran q integ i(vvdda) from=392.500n to=397.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=392.500n to=397.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=392.500n to=397.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=392.500n to=397.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl6) from=395.300n to=397.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=412.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 7 expected 0 at 412.600 ns"
end
meas tran q integ i(vvdda) from=402.500n to=407.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=402.500n to=407.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=402.500n to=407.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=402.500n to=407.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl7) from=405.300n to=407.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=422.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 8 expected 1 at 422.600 ns"
end
meas tran q integ i(vvdda) from=412.500n to=417.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=412.500n to=417.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=412.500n to=417.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=412.500n to=417.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl8) from=415.300n to=417.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=432.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 9 expected 0 at 432.600 ns"
end
meas tran q integ i(vvdda) from=422.500n to=427.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=422.500n to=427.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=422.500n to=427.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=422.500n to=427.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl9) from=425.300n to=427.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=442.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 10 expected 1 at 442.600 ns"
end
meas tran q integ i(vvdda) from=432.500n to=437.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=432.500n to=437.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=432.500n to=437.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=432.500n to=437.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl10) from=435.300n to=437.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=452.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 11 expected 0 at 452.600 ns"
end
meas tran q integ i(vvdda) from=442.500n to=447.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=442.500n to=447.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=442.500n to=447.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=442.500n to=447.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl11) from=445.300n to=447.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=462.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 12 expected 1 at 462.600 ns"
end
meas tran q integ i(vvdda) from=452.500n to=457.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=452.500n to=457.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=452.500n to=457.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=452.500n to=457.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl12) from=455.300n to=457.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=472.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 13 expected 0 at 472.600 ns"
end
meas tran q integ i(vvdda) from=462.500n to=467.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=462.500n to=467.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=462.500n to=467.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=462.500n to=467.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl13) from=465.300n to=467.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=482.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 14 expected 1 at 482.600 ns"
end
meas tran q integ i(vvdda) from=472.500n to=477.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=472.500n to=477.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=472.500n to=477.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=472.500n to=477.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl14) from=475.300n to=477.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=492.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 15 expected 0 at 492.600 ns"
end
meas tran q integ i(vvdda) from=482.500n to=487.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=482.500n to=487.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=482.500n to=487.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=482.500n to=487.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl15) from=485.300n to=487.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=497.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 0 expected 1 at 497.600 ns"
end
meas tran q integ i(vvdda) from=492.500n to=497.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=492.500n to=497.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=492.500n to=497.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=492.500n to=497.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl0) from=495.300n to=497.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=502.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 1 expected 0 at 502.600 ns"
end
meas tran q integ i(vvdda) from=497.500n to=502.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=497.500n to=502.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=497.500n to=502.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=497.500n to=502.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl1) from=500.300n to=502.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=507.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 2 expected 1 at 507.600 ns"
end
meas tran q integ i(vvdda) from=502.500n to=507.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=502.500n to=507.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=502.500n to=507.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=502.500n to=507.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl2) from=505.300n to=507.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=512.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 3 expected 0 at 512.600 ns"
end
meas tran q integ i(vvdda) from=507.500n to=512.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=507.500n to=512.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=507.500n to=512.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=507.500n to=512.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl3) from=510.300n to=512.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=517.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 4 expected 1 at 517.600 ns"
end
meas tran q integ i(vvdda) from=512.500n to=517.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=512.500n to=517.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=512.500n to=517.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=512.500n to=517.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl4) from=515.300n to=517.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=522.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 5 expected 0 at 522.600 ns"
end
meas tran q integ i(vvdda) from=517.500n to=522.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=517.500n to=522.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=517.500n to=522.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=517.500n to=522.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl5) from=520.300n to=522.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=527.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 6 expected 1 at 527.600 ns"
end
meas tran q integ i(vvdda) from=522.500n to=527.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=522.500n to=527.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=522.500n to=527.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=522.500n to=527.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl6) from=525.300n to=527.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=532.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 7 expected 0 at 532.600 ns"
end
meas tran q integ i(vvdda) from=527.500n to=532.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=527.500n to=532.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=527.500n to=532.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=527.500n to=532.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl7) from=530.300n to=532.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=537.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 8 expected 1 at 537.600 ns"
end
meas tran q integ i(vvdda) from=532.500n to=537.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=532.500n to=537.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=532.500n to=537.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=532.500n to=537.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl8) from=535.300n to=537.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=542.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 9 expected 0 at 542.600 ns"
end
meas tran q integ i(vvdda) from=537.500n to=542.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=537.500n to=542.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=537.500n to=542.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=537.500n to=542.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl9) from=540.300n to=542.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=547.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 10 expected 1 at 547.600 ns"
end
meas tran q integ i(vvdda) from=542.500n to=547.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=542.500n to=547.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=542.500n to=547.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=542.500n to=547.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl10) from=545.300n to=547.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=552.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 11 expected 0 at 552.600 ns"
end
meas tran q integ i(vvdda) from=547.500n to=552.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=547.500n to=552.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=547.500n to=552.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=547.500n to=552.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl11) from=550.300n to=552.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=557.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 12 expected 1 at 557.600 ns"
end
meas tran q integ i(vvdda) from=552.500n to=557.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=552.500n to=557.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=552.500n to=557.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=552.500n to=557.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl12) from=555.300n to=557.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=562.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 13 expected 0 at 562.600 ns"
end
meas tran q integ i(vvdda) from=557.500n to=562.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=557.500n to=562.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=557.500n to=562.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=557.500n to=562.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl13) from=560.300n to=562.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=567.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 14 expected 1 at 567.600 ns"
end
meas tran q integ i(vvdda) from=562.500n to=567.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=562.500n to=567.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=562.500n to=567.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=562.500n to=567.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl14) from=565.300n to=567.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
meas tran dv find v(dout) at=577.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 15 expected 0 at 577.600 ns"
end
meas tran q integ i(vvdda) from=567.500n to=572.500n
let q_precharge_amp = q_precharge_amp + q
meas tran q integ i(vvddo) from=567.500n to=572.500n
let q_output = q_output + q
meas tran q integ i(vvddw) from=567.500n to=572.500n
let q_wordline = q_wordline + q
meas tran q integ i(vvddc) from=567.500n to=572.500n
let q_control = q_control + q
meas tran wlhigh max v(xcol.wl15) from=570.300n to=572.500n
if wlhigh > wordline_low_max
  let wordline_low_max = wlhigh
end
let read_energy_pj = 0
let precharge_amp_energy_pj = -q_precharge_amp*vdd_c/48*1e12
let read_energy_pj = read_energy_pj + precharge_amp_energy_pj
echo "precharge_amp_energy_pj = $&precharge_amp_energy_pj"
let output_energy_pj = -q_output*vdd_c/48*1e12
let read_energy_pj = read_energy_pj + output_energy_pj
echo "output_energy_pj = $&output_energy_pj"
let wordline_energy_pj = -q_wordline*vdd_c/48*1e12
let read_energy_pj = read_energy_pj + wordline_energy_pj
echo "wordline_energy_pj = $&wordline_energy_pj"
let control_energy_pj = -q_control*vdd_c/48*1e12
let read_energy_pj = read_energy_pj + control_energy_pj
echo "control_energy_pj = $&control_energy_pj"
meas tran glmin min v(xcol.xcore.xsa_gl)
meas tran grmin min v(xcol.xcore.xsa_gr)
let gate_min_v = glmin
if grmin < glmin
  let gate_min_v = grmin
end
echo "errors = $&errors"
echo "read_energy_pj = $&read_energy_pj"
echo "gate_min_v = $&gate_min_v"
echo "wordline_low_max_v = $&wordline_low_max"
.endc
.end
