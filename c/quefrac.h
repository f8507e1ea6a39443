/* quefrac bring-up: divide word for a rational rate, serial word, start-up and lock poll. */
#ifndef QUEFRAC_H
#define QUEFRAC_H

#include <stdint.h>

#include "quefrac_shim.h"

#define QF_FREF_HZ 100000000u
#define QF_M_MAX 63u
#define QF_DEL_DEFAULT 1u
#define QF_POLLS_DEFAULT 100u
#define QF_POLL_US_DEFAULT 1u
/* lock and cal_fail of the previous word hold for a few reference cycles after le */
#define QF_SETTLE_US 1u

/* field positions of the 23-bit word */
#define QF_DEL_SHIFT 21
#define QF_CP_SHIFT 18
#define QF_M_SHIFT 12
#define QF_F_SHIFT 6
#define QF_N_SHIFT 0

enum qf_status {
    QF_OK = 0,      /* qf_divide_word only */
    QF_LOCKED,
    QF_CAL_FAIL,
    QF_WORD_ERR,
    QF_TIMEOUT,
    QF_VC_EDGE,     /* qf_check only */
    QF_NOT_LOCKED,  /* qf_check only */
    QF_ERR_ZERO_DENOMINATOR,
    QF_ERR_BELOW_RANGE,
    QF_ERR_ABOVE_RANGE,
    QF_ERR_NOT_EXACT,
    QF_ERR_ARGUMENT,
};

struct qf_word {
    unsigned n;
    unsigned f;
    unsigned m;
    unsigned cp;
    unsigned del;
};

struct qf_options {
    unsigned del;
    unsigned max_polls;
    uint32_t poll_us;
};

/* N, F, M and pump code for rate_num / rate_den Hz; DEL is QF_DEL_DEFAULT.
   Returns QF_OK when word is filled, or a QF_ERR_* code. */
enum qf_status qf_divide_word(uint64_t rate_num, uint64_t rate_den, struct qf_word *word);

/* the 23-bit serial word; fields are cut to their widths */
uint32_t qf_pack(const struct qf_word *word);

/* Writes word and polls up to max_polls times, poll_us apart, from QF_SETTLE_US after le. */
enum qf_status qf_start(const struct qf_shim *shim, const struct qf_word *word, unsigned max_polls,
                        uint32_t poll_us);

/* qf_divide_word, then qf_start. options may be NULL for the defaults; applied may be NULL. */
enum qf_status qf_bringup(const struct qf_shim *shim, uint64_t rate_num, uint64_t rate_den,
                          const struct qf_options *options, struct qf_word *applied);

/* One status read of the running loop: QF_CAL_FAIL, QF_VC_EDGE (locked with vctrl at the window's edge),
   QF_LOCKED or QF_NOT_LOCKED. */
enum qf_status qf_check(const struct qf_shim *shim);

/* A new search on the applied word, for a loop that reported QF_VC_EDGE: writes word again and polls as qf_start.
   The clock sweeps through the search's trial frequencies for about 16 us, so call it only when the PHY can stop
   its clock. */
enum qf_status qf_recalibrate(const struct qf_shim *shim, const struct qf_word *word, unsigned max_polls,
                              uint32_t poll_us);

const char *qf_status_name(enum qf_status status);

#endif
