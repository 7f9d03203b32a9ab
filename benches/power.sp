power: both supplies at 250 MS/s with a 23 MHz sine, calibration idle
* ==============================================================================
* power.sp  supply power with a coherent 23 MHz sine of codes
* ==============================================================================
* 23 cycles in 250 samples at 250 MS/s; 110 of them are played after CAL_DONE
* and the average is taken over whole cycles of the sine.

.include benches/harness.inc

* ------------------------------------------------------------------------------
* Loads: 25 ohm to VDDA and 1 pF on each output
* ------------------------------------------------------------------------------
VIP    AVDD LOADP 0
RLP    LOADP OUTP 25
CLP    OUTP 0 1p
VIN    AVDD LOADN 0
RLN    LOADN OUTN 25
CLN    OUTN 0 1p

* ------------------------------------------------------------------------------
* Data, 50 ps edges
* ------------------------------------------------------------------------------
VD7    DIN7 0 pwl(0 {vdd} 2974.50n {vdd} 2974.55n 0 2994.50n 0 2994.55n {vdd}
+ 3018.50n {vdd} 3018.55n 0 3038.50n 0 3038.55n {vdd} 3062.50n {vdd} 3062.55n 0
+ 3082.50n 0 3082.55n {vdd} 3106.50n {vdd} 3106.55n 0 3126.50n 0 3126.55n {vdd}
+ 3146.50n {vdd} 3146.55n 0 3170.50n 0 3170.55n {vdd} 3190.50n {vdd} 3190.55n 0
+ 3214.50n 0 3214.55n {vdd} 3234.50n {vdd} 3234.55n 0 3258.50n 0 3258.55n {vdd}
+ 3278.50n {vdd} 3278.55n 0 3298.50n 0 3298.55n {vdd} 3322.50n {vdd} 3322.55n 0
+ 3342.50n 0 3342.55n {vdd} 3366.50n {vdd} 3366.55n 0 3386.50n 0 3386.55n {vdd})
VD6    DIN6 0 pwl(0 0 2954.50n 0 2954.55n {vdd} 2970.50n {vdd} 2970.55n 0
+ 2974.50n 0 2974.55n {vdd} 2978.50n {vdd} 2978.55n 0 2990.50n 0 2990.55n {vdd}
+ 2994.50n {vdd} 2994.55n 0 2998.50n 0 2998.55n {vdd} 3014.50n {vdd} 3014.55n 0
+ 3018.50n 0 3018.55n {vdd} 3022.50n {vdd} 3022.55n 0 3034.50n 0 3034.55n {vdd}
+ 3038.50n {vdd} 3038.55n 0 3042.50n 0 3042.55n {vdd} 3058.50n {vdd} 3058.55n 0
+ 3062.50n 0 3062.55n {vdd} 3066.50n {vdd} 3066.55n 0 3078.50n 0 3078.55n {vdd}
+ 3082.50n {vdd} 3082.55n 0 3086.50n 0 3086.55n {vdd} 3102.50n {vdd} 3102.55n 0
+ 3122.50n 0 3122.55n {vdd} 3126.50n {vdd} 3126.55n 0 3130.50n 0 3130.55n {vdd}
+ 3150.50n {vdd} 3150.55n 0 3166.50n 0 3166.55n {vdd} 3170.50n {vdd} 3170.55n 0
+ 3174.50n 0 3174.55n {vdd} 3186.50n {vdd} 3186.55n 0 3190.50n 0 3190.55n {vdd}
+ 3194.50n {vdd} 3194.55n 0 3210.50n 0 3210.55n {vdd} 3214.50n {vdd} 3214.55n 0
+ 3218.50n 0 3218.55n {vdd} 3230.50n {vdd} 3230.55n 0 3234.50n 0 3234.55n {vdd}
+ 3238.50n {vdd} 3238.55n 0 3254.50n 0 3254.55n {vdd} 3274.50n {vdd} 3274.55n 0
+ 3278.50n 0 3278.55n {vdd} 3282.50n {vdd} 3282.55n 0 3302.50n 0 3302.55n {vdd}
+ 3318.50n {vdd} 3318.55n 0 3322.50n 0 3322.55n {vdd} 3326.50n {vdd} 3326.55n 0
+ 3338.50n 0 3338.55n {vdd} 3342.50n {vdd} 3342.55n 0 3346.50n 0 3346.55n {vdd}
+ 3362.50n {vdd} 3362.55n 0 3366.50n 0 3366.55n {vdd} 3370.50n {vdd} 3370.55n 0
+ 3382.50n 0 3382.55n {vdd} 3386.50n {vdd} 3386.55n 0)
VD5    DIN5 0 pwl(0 0 2958.50n 0 2958.55n {vdd} 2966.50n {vdd} 2966.55n 0
+ 3002.50n 0 3002.55n {vdd} 3010.50n {vdd} 3010.55n 0 3046.50n 0 3046.55n {vdd}
+ 3054.50n {vdd} 3054.55n 0 3090.50n 0 3090.55n {vdd} 3098.50n {vdd} 3098.55n 0
+ 3106.50n 0 3106.55n {vdd} 3110.50n {vdd} 3110.55n 0 3126.50n 0 3126.55n {vdd}
+ 3142.50n {vdd} 3142.55n 0 3146.50n 0 3146.55n {vdd} 3154.50n {vdd} 3154.55n 0
+ 3162.50n 0 3162.55n {vdd} 3198.50n {vdd} 3198.55n 0 3206.50n 0 3206.55n {vdd}
+ 3242.50n {vdd} 3242.55n 0 3250.50n 0 3250.55n {vdd} 3258.50n {vdd} 3258.55n 0
+ 3262.50n 0 3262.55n {vdd} 3278.50n {vdd} 3278.55n 0 3294.50n 0 3294.55n {vdd}
+ 3298.50n {vdd} 3298.55n 0 3306.50n 0 3306.55n {vdd} 3314.50n {vdd} 3314.55n 0
+ 3350.50n 0 3350.55n {vdd} 3358.50n {vdd} 3358.55n 0)
VD4    DIN4 0 pwl(0 0 2958.50n 0 2958.55n {vdd} 2982.50n {vdd} 2982.55n 0
+ 3002.50n 0 3002.55n {vdd} 3018.50n {vdd} 3018.55n 0 3022.50n 0 3022.55n {vdd}
+ 3026.50n {vdd} 3026.55n 0 3030.50n 0 3030.55n {vdd} 3034.50n {vdd} 3034.55n 0
+ 3038.50n 0 3038.55n {vdd} 3058.50n {vdd} 3058.55n 0 3066.50n 0 3066.55n {vdd}
+ 3070.50n {vdd} 3070.55n 0 3074.50n 0 3074.55n {vdd} 3098.50n {vdd} 3098.55n 0
+ 3106.50n 0 3106.55n {vdd} 3110.50n {vdd} 3110.55n 0 3118.50n 0 3118.55n {vdd}
+ 3126.50n {vdd} 3126.55n 0 3134.50n 0 3134.55n {vdd} 3142.50n {vdd} 3142.55n 0
+ 3146.50n 0 3146.55n {vdd} 3154.50n {vdd} 3154.55n 0 3178.50n 0 3178.55n {vdd}
+ 3182.50n {vdd} 3182.55n 0 3186.50n 0 3186.55n {vdd} 3194.50n {vdd} 3194.55n 0
+ 3210.50n 0 3210.55n {vdd} 3218.50n {vdd} 3218.55n 0 3222.50n 0 3222.55n {vdd}
+ 3226.50n {vdd} 3226.55n 0 3250.50n 0 3250.55n {vdd} 3258.50n {vdd} 3258.55n 0
+ 3262.50n 0 3262.55n {vdd} 3270.50n {vdd} 3270.55n 0 3278.50n 0 3278.55n {vdd}
+ 3286.50n {vdd} 3286.55n 0 3294.50n 0 3294.55n {vdd} 3298.50n {vdd} 3298.55n 0
+ 3306.50n 0 3306.55n {vdd} 3330.50n {vdd} 3330.55n 0 3334.50n 0 3334.55n {vdd}
+ 3338.50n {vdd} 3338.55n 0 3346.50n 0 3346.55n {vdd} 3366.50n {vdd} 3366.55n 0
+ 3370.50n 0 3370.55n {vdd} 3374.50n {vdd} 3374.55n 0 3378.50n 0 3378.55n {vdd}
+ 3382.50n {vdd} 3382.55n 0 3386.50n 0 3386.55n {vdd})
VD3    DIN3 0 pwl(0 0 2962.50n 0 2962.55n {vdd} 2974.50n {vdd} 2974.55n 0
+ 2978.50n 0 2978.55n {vdd} 2982.50n {vdd} 2982.55n 0 2986.50n 0 2986.55n {vdd}
+ 2990.50n {vdd} 2990.55n 0 2994.50n 0 2994.55n {vdd} 3010.50n {vdd} 3010.55n 0
+ 3018.50n 0 3018.55n {vdd} 3022.50n {vdd} 3022.55n 0 3034.50n 0 3034.55n {vdd}
+ 3038.50n {vdd} 3038.55n 0 3046.50n 0 3046.55n {vdd} 3054.50n {vdd} 3054.55n 0
+ 3058.50n 0 3058.55n {vdd} 3062.50n {vdd} 3062.55n 0 3074.50n 0 3074.55n {vdd}
+ 3078.50n {vdd} 3078.55n 0 3082.50n 0 3082.55n {vdd} 3094.50n {vdd} 3094.55n 0
+ 3098.50n 0 3098.55n {vdd} 3102.50n {vdd} 3102.55n 0 3106.50n 0 3106.55n {vdd}
+ 3114.50n {vdd} 3114.55n 0 3118.50n 0 3118.55n {vdd} 3126.50n {vdd} 3126.55n 0
+ 3134.50n 0 3134.55n {vdd} 3138.50n {vdd} 3138.55n 0 3146.50n 0 3146.55n {vdd}
+ 3150.50n {vdd} 3150.55n 0 3154.50n 0 3154.55n {vdd} 3158.50n {vdd} 3158.55n 0
+ 3170.50n 0 3170.55n {vdd} 3186.50n {vdd} 3186.55n 0 3194.50n 0 3194.55n {vdd}
+ 3198.50n {vdd} 3198.55n 0 3206.50n 0 3206.55n {vdd} 3210.50n {vdd} 3210.55n 0
+ 3218.50n 0 3218.55n {vdd} 3234.50n {vdd} 3234.55n 0 3246.50n 0 3246.55n {vdd}
+ 3250.50n {vdd} 3250.55n 0 3254.50n 0 3254.55n {vdd} 3258.50n {vdd} 3258.55n 0
+ 3266.50n 0 3266.55n {vdd} 3270.50n {vdd} 3270.55n 0 3278.50n 0 3278.55n {vdd}
+ 3286.50n {vdd} 3286.55n 0 3290.50n 0 3290.55n {vdd} 3298.50n {vdd} 3298.55n 0
+ 3302.50n 0 3302.55n {vdd} 3306.50n {vdd} 3306.55n 0 3310.50n 0 3310.55n {vdd}
+ 3322.50n {vdd} 3322.55n 0 3326.50n 0 3326.55n {vdd} 3330.50n {vdd} 3330.55n 0
+ 3342.50n 0 3342.55n {vdd} 3346.50n {vdd} 3346.55n 0 3350.50n 0 3350.55n {vdd}
+ 3358.50n {vdd} 3358.55n 0 3366.50n 0 3366.55n {vdd} 3370.50n {vdd} 3370.55n 0
+ 3382.50n 0 3382.55n {vdd} 3386.50n {vdd} 3386.55n 0)
VD2    DIN2 0 pwl(0 0 2954.50n 0 2954.55n {vdd} 2978.50n {vdd} 2978.55n 0
+ 2986.50n 0 2986.55n {vdd} 2990.50n {vdd} 2990.55n 0 2998.50n 0 2998.55n {vdd}
+ 3002.50n {vdd} 3002.55n 0 3010.50n 0 3010.55n {vdd} 3026.50n {vdd} 3026.55n 0
+ 3030.50n 0 3030.55n {vdd} 3034.50n {vdd} 3034.55n 0 3042.50n 0 3042.55n {vdd}
+ 3046.50n {vdd} 3046.55n 0 3058.50n 0 3058.55n {vdd} 3066.50n {vdd} 3066.55n 0
+ 3078.50n 0 3078.55n {vdd} 3086.50n {vdd} 3086.55n 0 3090.50n 0 3090.55n {vdd}
+ 3098.50n {vdd} 3098.55n 0 3106.50n 0 3106.55n {vdd} 3114.50n {vdd} 3114.55n 0
+ 3118.50n 0 3118.55n {vdd} 3130.50n {vdd} 3130.55n 0 3134.50n 0 3134.55n {vdd}
+ 3138.50n {vdd} 3138.55n 0 3150.50n 0 3150.55n {vdd} 3154.50n {vdd} 3154.55n 0
+ 3162.50n 0 3162.55n {vdd} 3174.50n {vdd} 3174.55n 0 3178.50n 0 3178.55n {vdd}
+ 3190.50n {vdd} 3190.55n 0 3194.50n 0 3194.55n {vdd} 3210.50n {vdd} 3210.55n 0
+ 3214.50n 0 3214.55n {vdd} 3226.50n {vdd} 3226.55n 0 3230.50n 0 3230.55n {vdd}
+ 3242.50n {vdd} 3242.55n 0 3250.50n 0 3250.55n {vdd} 3254.50n {vdd} 3254.55n 0
+ 3266.50n 0 3266.55n {vdd} 3270.50n {vdd} 3270.55n 0 3274.50n 0 3274.55n {vdd}
+ 3286.50n {vdd} 3286.55n 0 3290.50n 0 3290.55n {vdd} 3298.50n {vdd} 3298.55n 0
+ 3306.50n 0 3306.55n {vdd} 3314.50n {vdd} 3314.55n 0 3318.50n 0 3318.55n {vdd}
+ 3326.50n {vdd} 3326.55n 0 3338.50n 0 3338.55n {vdd} 3346.50n {vdd} 3346.55n 0
+ 3358.50n 0 3358.55n {vdd} 3362.50n {vdd} 3362.55n 0 3370.50n 0 3370.55n {vdd}
+ 3374.50n {vdd} 3374.55n 0 3378.50n 0 3378.55n {vdd})
VD1    DIN1 0 pwl(0 0 2966.50n 0 2966.55n {vdd} 2982.50n {vdd} 2982.55n 0
+ 2986.50n 0 2986.55n {vdd} 2994.50n {vdd} 2994.55n 0 3006.50n 0 3006.55n {vdd}
+ 3026.50n {vdd} 3026.55n 0 3034.50n 0 3034.55n {vdd} 3042.50n {vdd} 3042.55n 0
+ 3046.50n 0 3046.55n {vdd} 3050.50n {vdd} 3050.55n 0 3086.50n 0 3086.55n {vdd}
+ 3090.50n {vdd} 3090.55n 0 3102.50n 0 3102.55n {vdd} 3106.50n {vdd} 3106.55n 0
+ 3118.50n 0 3118.55n {vdd} 3122.50n {vdd} 3122.55n 0 3130.50n 0 3130.55n {vdd}
+ 3138.50n {vdd} 3138.55n 0 3158.50n 0 3158.55n {vdd} 3174.50n {vdd} 3174.55n 0
+ 3178.50n 0 3178.55n {vdd} 3182.50n {vdd} 3182.55n 0 3186.50n 0 3186.55n {vdd}
+ 3190.50n {vdd} 3190.55n 0 3214.50n 0 3214.55n {vdd} 3218.50n {vdd} 3218.55n 0
+ 3222.50n 0 3222.55n {vdd} 3226.50n {vdd} 3226.55n 0 3230.50n 0 3230.55n {vdd}
+ 3246.50n {vdd} 3246.55n 0 3266.50n 0 3266.55n {vdd} 3274.50n {vdd} 3274.55n 0
+ 3282.50n 0 3282.55n {vdd} 3286.50n {vdd} 3286.55n 0 3298.50n 0 3298.55n {vdd}
+ 3302.50n {vdd} 3302.55n 0 3314.50n 0 3314.55n {vdd} 3318.50n {vdd} 3318.55n 0
+ 3354.50n 0 3354.55n {vdd} 3358.50n {vdd} 3358.55n 0 3362.50n 0 3362.55n {vdd}
+ 3370.50n {vdd} 3370.55n 0 3378.50n 0 3378.55n {vdd})
VD0    DIN0 0 pwl(0 0 2954.50n 0 2954.55n {vdd} 2958.50n {vdd} 2958.55n 0
+ 2962.50n 0 2962.55n {vdd} 2966.50n {vdd} 2966.55n 0 2970.50n 0 2970.55n {vdd}
+ 2982.50n {vdd} 2982.55n 0 2986.50n 0 2986.55n {vdd} 2990.50n {vdd} 2990.55n 0
+ 2994.50n 0 2994.55n {vdd} 3002.50n {vdd} 3002.55n 0 3006.50n 0 3006.55n {vdd}
+ 3014.50n {vdd} 3014.55n 0 3034.50n 0 3034.55n {vdd} 3042.50n {vdd} 3042.55n 0
+ 3046.50n 0 3046.55n {vdd} 3054.50n {vdd} 3054.55n 0 3062.50n 0 3062.55n {vdd}
+ 3070.50n {vdd} 3070.55n 0 3074.50n 0 3074.55n {vdd} 3078.50n {vdd} 3078.55n 0
+ 3086.50n 0 3086.55n {vdd} 3098.50n {vdd} 3098.55n 0 3102.50n 0 3102.55n {vdd}
+ 3110.50n {vdd} 3110.55n 0 3114.50n 0 3114.55n {vdd} 3130.50n {vdd} 3130.55n 0
+ 3138.50n 0 3138.55n {vdd} 3142.50n {vdd} 3142.55n 0 3146.50n 0 3146.55n {vdd}
+ 3154.50n {vdd} 3154.55n 0 3158.50n 0 3158.55n {vdd} 3162.50n {vdd} 3162.55n 0
+ 3178.50n 0 3178.55n {vdd} 3190.50n {vdd} 3190.55n 0 3194.50n 0 3194.55n {vdd}
+ 3210.50n {vdd} 3210.55n 0 3214.50n 0 3214.55n {vdd} 3226.50n {vdd} 3226.55n 0
+ 3242.50n 0 3242.55n {vdd} 3246.50n {vdd} 3246.55n 0 3250.50n 0 3250.55n {vdd}
+ 3258.50n {vdd} 3258.55n 0 3262.50n 0 3262.55n {vdd} 3266.50n {vdd} 3266.55n 0
+ 3274.50n 0 3274.55n {vdd} 3290.50n {vdd} 3290.55n 0 3294.50n 0 3294.55n {vdd}
+ 3302.50n {vdd} 3302.55n 0 3306.50n 0 3306.55n {vdd} 3318.50n {vdd} 3318.55n 0
+ 3326.50n 0 3326.55n {vdd} 3330.50n {vdd} 3330.55n 0 3334.50n 0 3334.55n {vdd}
+ 3342.50n {vdd} 3342.55n 0 3350.50n 0 3350.55n {vdd} 3358.50n {vdd} 3358.55n 0
+ 3362.50n 0 3362.55n {vdd} 3370.50n {vdd} 3370.55n 0)

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(cal_done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
save i(vip) i(vin) i(vdvdd) i(vavdd) v(dvdd) v(avdd)
tran 20p 3395n 2940n 500p

let ioutp = i(vip)
let ioutn = i(vin)
let ivdd = -i(vdvdd)
let ivdda = -i(vavdd)
let vdd = v(dvdd)
let vdda = v(avdd)
let clk = v(clk)
let cal_done = v(cal_done)
let d0 = v(d0)
let d1 = v(d1)
let d2 = v(d2)
let d3 = v(d3)
let d4 = v(d4)
let d5 = v(d5)
let d6 = v(d6)
let d7 = v(d7)
wrdata power.txt clk cal_done d0 d1 d2 d3 d4 d5 d6 d7 ioutp ioutn ivdd ivdda vdd vdda
.endc
.end
