/* Platform shim of the quefrac bring-up code: the three calls it needs. */
#ifndef QUEFRAC_SHIM_H
#define QUEFRAC_SHIM_H

#include <stdint.h>

/* status bits */
#define QF_STATUS_LOCK     0x1u
#define QF_STATUS_CAL_FAIL 0x2u
#define QF_STATUS_WORD_ERR 0x4u
#define QF_STATUS_VC_EDGE  0x8u

struct qf_shim {
    /* shifts bits 22:0 of word MSB first on sclk, then pulses le */
    void (*write)(void *ctx, uint32_t word);
    /* lock, cal_fail, word_err and vc_edge as QF_STATUS_* bits */
    unsigned (*status)(void *ctx);
    /* waits at least us microseconds */
    void (*wait_us)(void *ctx, uint32_t us);
    void *ctx;
};

#endif
