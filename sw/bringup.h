#ifndef HOWL_BRINGUP_H
#define HOWL_BRINGUP_H

/* REGISTERS */
#define PLL_CONTROL   0u
#define PLL_RATIO     1u
#define PLL_GAIN_I    2u
#define PLL_GAIN_F    3u
#define PLL_TRIM16    4u
#define PLL_TRIM18    5u
#define PLL_TRIM20    6u
#define PLL_BANDSET   7u
#define PLL_CODESET   8u
#define PLL_STATUS    9u
#define PLL_READBACK 10u
#define PLL_COUNT    11u
#define PLL_EVENTS   12u
#define PLL_LAST_ADDRESS 15u

#define PLL_CONTROL_AUTO    0x0001u
#define PLL_CONTROL_RESTART 0x0002u

/* RESULTS */
/* 1 to 7 are the logic's own error codes from STATUS bits 15:13. */
enum pll_result {
    PLL_OK              = 0,   /* locked, or the access made */
    PLL_ABOVE_TOP       = 1,
    PLL_BELOW_BOTTOM    = 2,
    PLL_TOP_CLAMP       = 3,
    PLL_BOTTOM_CLAMP    = 4,
    PLL_INVALID_RATIO   = 5,
    PLL_TOO_MANY_HOPS   = 6,
    PLL_ACQUIRE_TIMEOUT = 7,
    PLL_TIMEOUT         = 8,
    PLL_BAD_ARGUMENT    = 9,
    PLL_BUS_ERROR       = 10
};

#define PLL_POLL_CYCLES    16u
#define PLL_LOCK_LIMIT   5000u  /* 20 us, twice the specification's lock time */

struct pll_codes {
    unsigned band;
    unsigned ptrim;
    unsigned code;
    unsigned error;             /* STATUS error field when the run ended */
    unsigned cycles;            /* reference cycles from the restart to the result */
};

/* PLATFORM */
/* Supplied by the target: the register bus and a wait counted in reference cycles. Each
   returns 0, or nonzero when the access could not be made. */
int pll_bus_write(unsigned address, unsigned value);
int pll_bus_read(unsigned address, unsigned *value);
int pll_bus_wait(unsigned cycles);

/* BRING-UP */
int pll_write(unsigned address, unsigned value);
int pll_read(unsigned address, unsigned *value);
int pll_bringup(unsigned ratio, unsigned limit, struct pll_codes *codes);
const char *pll_result_text(int result);

#endif
