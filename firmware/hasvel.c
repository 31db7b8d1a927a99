#include "hasvel.h"

#include <stddef.h>

static int bus_ready(const struct hasvel_bus *bus)
{
  return bus != NULL && bus->read != NULL && bus->write != NULL && bus->delay != NULL;
}

int hasvel_read_status(const struct hasvel_bus *bus, struct hasvel_status *status)
{
  uint8_t value;

  if (!bus_ready(bus) || status == NULL)
    return HASVEL_ERROR_ARGUMENT;

  value = bus->read(bus->context, HASVEL_STATUS);
  status->locked = (value & HASVEL_STATUS_LOCKED) != 0;
  status->loss_of_lock = (value & HASVEL_STATUS_LOSS_OF_LOCK) != 0;
  status->band_fail = (value & HASVEL_STATUS_BAND_FAIL) != 0;
  status->trim_limit = (value & HASVEL_STATUS_TRIM_LIMIT) != 0;
  status->state = (uint8_t)(value >> HASVEL_STATUS_STATE_SHIFT);
  status->band = (uint8_t)(bus->read(bus->context, HASVEL_BAND) & 0x0fu);
  status->trim = (uint8_t)(bus->read(bus->context, HASVEL_TRIM) & 0x7fu);
  return HASVEL_OK;
}

int hasvel_wait_lock(const struct hasvel_bus *bus, uint32_t timeout_us, struct hasvel_status *status)
{
  struct hasvel_status seen;
  uint32_t waited = 0;
  int result;

  if (status == NULL)
    status = &seen;

  for (;;) {
    result = hasvel_read_status(bus, status);
    if (result != HASVEL_OK)
      return result;

    /* band_fail is checked first because a failed search never locks */
    if (status->band_fail)
      return HASVEL_ERROR_BAND;
    if (status->locked)
      return HASVEL_OK;
    if (waited >= timeout_us)
      return HASVEL_ERROR_TIMEOUT;

    bus->delay(bus->context, HASVEL_POLL_US);
    waited += HASVEL_POLL_US;
  }
}

int hasvel_clear_loss_of_lock(const struct hasvel_bus *bus)
{
  if (!bus_ready(bus))
    return HASVEL_ERROR_ARGUMENT;

  bus->write(bus->context, HASVEL_STATUS, HASVEL_STATUS_LOSS_OF_LOCK);
  return HASVEL_OK;
}

int hasvel_start(const struct hasvel_bus *bus, unsigned n, int relock, uint32_t timeout_us,
                 struct hasvel_status *status)
{
  uint8_t ctrl;

  if (!bus_ready(bus) || n < HASVEL_N_MIN || n > HASVEL_N_MAX)
    return HASVEL_ERROR_ARGUMENT;

  ctrl = (uint8_t)(HASVEL_CTRL_ENABLE | ((n - HASVEL_N_MIN) << HASVEL_CTRL_NSEL_SHIFT));
  if (relock)
    ctrl |= HASVEL_CTRL_RELOCK;

  /* A new N while enabled restarts the band search in the logic, so no disable is needed. */
  hasvel_clear_loss_of_lock(bus);
  bus->write(bus->context, HASVEL_CTRL, ctrl);
  return hasvel_wait_lock(bus, timeout_us, status);
}

int hasvel_stop(const struct hasvel_bus *bus)
{
  if (!bus_ready(bus))
    return HASVEL_ERROR_ARGUMENT;

  bus->write(bus->context, HASVEL_CTRL, 0);
  return HASVEL_OK;
}
