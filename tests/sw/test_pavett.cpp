#include "pavett.h"

#include <climits>
#include <cstdio>
#include <cstring>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace {

// FAKE REGISTER BLOCK
struct FakeBlock {
  uint16_t ratio = 8;
  uint16_t gears = 0;
  uint16_t control = 0b100;
  uint16_t state = 0;
  bool lock = false;
  bool lol = false;
  bool cal_fail = false;
  bool ratio_error = false;
  uint16_t handovers = 0;
  uint16_t band = 32;
  uint16_t fine = 32;

  uint32_t lock_after = 100;    // enabled cycles until lock
  uint32_t fail_after = 0;      // enabled cycles until cal_fail, 0 for never
  uint32_t access = 1;          // cycles that a read or a write takes
  bool refuse_ratio = false;
  bool drop_gears = false;
  bool throw_on_read = false;

  uint32_t enabled_cycles = 0;
  uint64_t waited = 0;
  uint64_t cycles = 0;          // every cycle that passed, waits and accesses
  uint32_t reads = 0;
  std::vector<std::pair<uint8_t, uint16_t>> writes;

  bool running() const { return (control & 1) && !(control & 2); }

  void restart() {
    enabled_cycles = 0;
    lock = false;
    state = running() ? 1 : 0;
  }

  uint16_t status() const {
    return static_cast<uint16_t>(state | lock << 3 | lol << 4 | cal_fail << 5 | ratio_error << 6 |
                                 (handovers & 15) << 8);
  }

  uint16_t read(uint8_t address) {
    if (throw_on_read) throw std::runtime_error("bus fault");
    reads++;
    run(access);
    switch (address) {
      case 0: return ratio;
      case 1: return gears;
      case 2: return control;
      case 5: return status();
      case 6: return static_cast<uint16_t>(band | fine << 6);
      default: return 0;
    }
  }

  void write(uint8_t address, uint16_t data) {
    run(access);
    writes.emplace_back(address, data);
    if (address == 0) {
      unsigned n = data & 15;
      if (refuse_ratio || n < 6 || n > 9) {
        ratio_error = true;
        return;
      }
      ratio = static_cast<uint16_t>(n);
      ratio_error = false;
      cal_fail = false;
      restart();
    } else if (address == 1) {
      if (!drop_gears) gears = data & 0x3fff;
    } else if (address == 2) {
      control = data & 7;
      restart();
    }
  }

  void wait(uint32_t count) {
    waited += count;
    run(count);
  }

  void run(uint32_t count) {
    cycles += count;
    for (uint32_t i = 0; i < count && running(); i++) {
      enabled_cycles++;
      if (fail_after != 0 && enabled_cycles >= fail_after) {
        cal_fail = true;
        state = 5;
      } else if (!cal_fail && enabled_cycles >= lock_after) {
        lock = true;
        state = 4;
      }
    }
  }
};

uint16_t fake_read(void *context, uint8_t address) {
  return static_cast<FakeBlock *>(context)->read(address);
}

void fake_write(void *context, uint8_t address, uint16_t data) {
  static_cast<FakeBlock *>(context)->write(address, data);
}

void fake_wait(void *context, uint32_t cycles) {
  static_cast<FakeBlock *>(context)->wait(cycles);
}

pavett_bus bus_for(FakeBlock &block) {
  return pavett_bus{&block, fake_read, fake_write, fake_wait, block.access};
}

// CHECKS
int passed = 0;
int failed = 0;

void check(bool condition, const std::string &name) {
  if (condition) {
    passed++;
  } else {
    failed++;
    std::printf("FAIL %s\n", name.c_str());
  }
}

void test_good_ratio() {
  for (unsigned n = 6; n <= 9; n++) {
    FakeBlock block;
    pavett_bus bus = bus_for(block);
    pavett_device *device = pavett_open(&bus);
    std::string name = "good N " + std::to_string(n);
    check(pavett_set_ratio(device, n) == PAVETT_OK, name + " returns ok");
    check(block.ratio == n, name + " reaches RATIO");
    check(block.writes.size() == 1 && block.writes[0].first == 0 && block.writes[0].second == n,
          name + " is one write to address 0");
    pavett_close(device);
  }
}

void test_bad_ratio() {
  for (unsigned n : {5u, 10u, 0u, 255u, UINT_MAX}) {
    FakeBlock block;
    pavett_bus bus = bus_for(block);
    pavett_device *device = pavett_open(&bus);
    std::string name = "bad N " + std::to_string(n);
    check(pavett_set_ratio(device, n) == PAVETT_BAD_RATIO, name + " returns bad ratio");
    check(block.writes.empty(), name + " writes nothing");
    check(block.ratio == 8, name + " leaves RATIO");
    pavett_close(device);
  }
}

void test_refused_ratio() {
  FakeBlock block;
  block.refuse_ratio = true;
  pavett_bus bus = bus_for(block);
  pavett_device *device = pavett_open(&bus);
  check(pavett_set_ratio(device, 7) == PAVETT_REFUSED, "refused N returns refused");
  check(block.ratio == 8, "refused N keeps RATIO");
  pavett_close(device);
}

void test_gears() {
  FakeBlock block;
  pavett_bus bus = bus_for(block);
  pavett_device *device = pavett_open(&bus);

  pavett_gears gears{3, 1, 8, 12};
  check(pavett_set_gears(device, &gears) == PAVETT_OK, "gears return ok");
  check(block.gears == (3 | 1 << 3 | 8 << 6 | 12 << 10), "gears packed into their fields");

  pavett_gears widest{7, 7, 15, 15};
  check(pavett_set_gears(device, &widest) == PAVETT_OK, "widest gears accepted");
  check(block.gears == 0x3fff, "widest gears fill 14 bits");

  const pavett_gears too_wide[] = {{8, 0, 0, 0}, {0, 8, 0, 0}, {0, 0, 16, 0}, {0, 0, 0, 16}};
  for (const pavett_gears &bad : too_wide) {
    size_t before = block.writes.size();
    check(pavett_set_gears(device, &bad) == PAVETT_BAD_ARGUMENT, "gear out of range rejected");
    check(block.writes.size() == before, "gear out of range writes nothing");
  }
  check(pavett_set_gears(device, nullptr) == PAVETT_BAD_ARGUMENT, "NULL gears rejected");

  block.drop_gears = true;
  check(pavett_set_gears(device, &gears) == PAVETT_REFUSED, "gears not read back are refused");
  pavett_close(device);
}

void test_lock() {
  FakeBlock block;
  block.lock_after = 100;
  pavett_bus bus = bus_for(block);
  pavett_device *device = pavett_open(&bus);
  pavett_gears gears{3, 1, 8, 12};

  check(pavett_set_ratio(device, 9) == PAVETT_OK, "cold start N");
  check(pavett_set_gears(device, &gears) == PAVETT_OK, "cold start gears");
  check(pavett_calibrate(device) == PAVETT_OK, "calibrate returns ok");
  check(block.control == 0b101, "calibrate enables with injection allowed, manual off");
  check(block.state == 1, "calibrate starts the search");

  uint64_t before = block.waited;
  int result = pavett_wait_lock(device, 1000);
  check(result == PAVETT_OK, "lock after 100 cycles");
  check(block.enabled_cycles >= 100 && block.enabled_cycles <= 105, "lock seen within a poll");
  check(block.waited - before < 100, "no waiting past lock, reads counted");

  pavett_status_word status{};
  check(pavett_read_status(device, &status) == PAVETT_OK, "status read");
  check(status.lock == 1 && status.state == 4 && status.cal_fail == 0, "status shows lock");
  pavett_close(device);
}

void test_calibrate_restarts() {
  FakeBlock block;
  block.control = 0b101;
  block.lock = true;
  block.state = 4;
  pavett_bus bus = bus_for(block);
  pavett_device *device = pavett_open(&bus);
  check(pavett_calibrate(device) == PAVETT_OK, "calibrate when running");
  check(block.lock == false && block.state == 1, "calibrate when running restarts the search");
  bool held = false;
  for (const auto &write : block.writes)
    if (write.first == 2 && (write.second & 1) == 0) held = true;
  check(held, "calibrate passes through reset");
  pavett_close(device);
}

void test_timeout() {
  FakeBlock block;
  block.lock_after = 100000;
  pavett_bus bus = bus_for(block);
  pavett_device *device = pavett_open(&bus);
  pavett_calibrate(device);

  uint64_t before = block.cycles;
  uint64_t waited = block.waited;
  uint32_t reads = block.reads;
  check(pavett_wait_lock(device, 200) == PAVETT_TIMEOUT, "no lock within 200 cycles");
  check(block.cycles - before == 200, "timeout spends exactly the bound, reads included");
  check(block.reads - reads == 41 && block.waited - waited == 159, "41 reads and 159 cycles of waits");

  before = block.cycles;
  waited = block.waited;
  check(pavett_wait_lock(device, 0) == PAVETT_TIMEOUT, "zero bound times out");
  check(block.cycles - before == 1 && block.waited == waited, "zero bound reads once and waits nothing");

  before = block.cycles;
  check(pavett_wait_lock(device, 7) == PAVETT_TIMEOUT, "bound not a multiple of the poll");
  check(block.cycles - before == 7, "odd bound spent exactly");
  pavett_close(device);
}

void test_slow_bus() {
  FakeBlock block;
  block.lock_after = 100000;
  block.access = 3;
  pavett_bus bus = bus_for(block);
  pavett_device *device = pavett_open(&bus);
  pavett_calibrate(device);
  uint64_t before = block.cycles;
  check(pavett_wait_lock(device, 200) == PAVETT_TIMEOUT, "slow bus times out");
  uint64_t spent = block.cycles - before;
  check(spent <= 200 && spent > 197, "slow bus stays within one read of the bound");

  FakeBlock zero;
  zero.access = 0;
  pavett_bus zero_bus = bus_for(zero);
  check(pavett_open(&zero_bus) == nullptr, "a bus of zero access cycles is refused");
  pavett_close(device);
}

void test_lost() {
  FakeBlock block;
  block.lock_after = 100000;
  pavett_bus bus = bus_for(block);
  pavett_device *device = pavett_open(&bus);
  pavett_calibrate(device);
  block.lol = true;
  uint64_t before = block.cycles;
  check(pavett_wait_lock(device, 100) == PAVETT_LOST, "lol without lock is lost");
  check(block.cycles - before == 100, "lost only at the bound");

  block.lock_after = block.enabled_cycles + 40;
  check(pavett_wait_lock(device, 100) == PAVETT_OK, "a relock within the bound is ok, lol still set");

  block.cal_fail = true;
  check(pavett_wait_lock(device, 100) == PAVETT_CAL_FAIL, "cal_fail outranks lol and lock");
  pavett_close(device);
}

void test_cal_fail() {
  FakeBlock block;
  block.lock_after = 100000;
  block.fail_after = 50;
  pavett_bus bus = bus_for(block);
  pavett_device *device = pavett_open(&bus);
  pavett_calibrate(device);
  check(pavett_wait_lock(device, 1000) == PAVETT_CAL_FAIL, "cal_fail reported");
  check(block.enabled_cycles >= 50 && block.enabled_cycles <= 55, "cal_fail seen within a poll");

  FakeBlock both;
  both.lock = true;
  both.cal_fail = true;
  pavett_bus bus_both = bus_for(both);
  pavett_device *other = pavett_open(&bus_both);
  check(pavett_wait_lock(other, 10) == PAVETT_CAL_FAIL, "cal_fail outranks lock");
  pavett_close(other);
  pavett_close(device);
}

void test_status_decode() {
  FakeBlock block;
  block.state = 4;
  block.lock = true;
  block.lol = true;
  block.ratio_error = true;
  block.handovers = 11;
  block.band = 45;
  block.fine = 19;
  pavett_bus bus = bus_for(block);
  pavett_device *device = pavett_open(&bus);
  pavett_status_word status;
  std::memset(&status, 0xaa, sizeof status);
  check(pavett_read_status(device, &status) == PAVETT_OK, "status decode returns ok");
  check(status.state == 4, "state field");
  check(status.lock == 1 && status.lol == 1 && status.cal_fail == 0, "flag fields");
  check(status.ratio_error == 1, "ratio_error field");
  check(status.handovers == 11, "hand-over field");
  check(status.band == 45 && status.fine == 19, "band and fine fields");
  pavett_close(device);
}

void test_null_arguments() {
  check(pavett_open(nullptr) == nullptr, "NULL bus");
  FakeBlock block;
  pavett_bus bus = bus_for(block);
  pavett_bus no_read = bus;
  no_read.read = nullptr;
  pavett_bus no_write = bus;
  no_write.write = nullptr;
  pavett_bus no_wait = bus;
  no_wait.wait = nullptr;
  check(pavett_open(&no_read) == nullptr, "bus without read");
  check(pavett_open(&no_write) == nullptr, "bus without write");
  check(pavett_open(&no_wait) == nullptr, "bus without wait");

  pavett_gears gears{1, 1, 1, 1};
  pavett_status_word status{};
  check(pavett_set_ratio(nullptr, 8) == PAVETT_BAD_ARGUMENT, "NULL device, set_ratio");
  check(pavett_set_gears(nullptr, &gears) == PAVETT_BAD_ARGUMENT, "NULL device, set_gears");
  check(pavett_calibrate(nullptr) == PAVETT_BAD_ARGUMENT, "NULL device, calibrate");
  check(pavett_wait_lock(nullptr, 10) == PAVETT_BAD_ARGUMENT, "NULL device, wait_lock");
  check(pavett_read_status(nullptr, &status) == PAVETT_BAD_ARGUMENT, "NULL device, read_status");
  pavett_close(nullptr);

  pavett_device *device = pavett_open(&bus);
  check(pavett_read_status(device, nullptr) == PAVETT_BAD_ARGUMENT, "NULL status word");
  pavett_close(device);
  check(block.writes.empty(), "NULL arguments write nothing");
}

void test_throwing_bus() {
  FakeBlock block;
  block.throw_on_read = true;
  pavett_bus bus = bus_for(block);
  pavett_device *device = pavett_open(&bus);
  pavett_status_word status{};
  check(pavett_wait_lock(device, 10) == PAVETT_BAD_ARGUMENT, "throwing read stays inside");
  check(pavett_read_status(device, &status) == PAVETT_BAD_ARGUMENT, "throwing read, status");
  pavett_close(device);
}

void test_two_devices() {
  FakeBlock first;
  FakeBlock second;
  pavett_bus first_bus = bus_for(first);
  pavett_bus second_bus = bus_for(second);
  pavett_device *a = pavett_open(&first_bus);
  pavett_device *b = pavett_open(&second_bus);
  first_bus.context = &second;
  check(pavett_set_ratio(a, 6) == PAVETT_OK, "first device");
  check(pavett_set_ratio(b, 9) == PAVETT_OK, "second device");
  check(first.ratio == 6 && second.ratio == 9, "each device keeps its own bus");
  pavett_close(a);
  pavett_close(b);
}

void test_error_texts() {
  const int codes[] = {PAVETT_OK, PAVETT_BAD_RATIO, PAVETT_TIMEOUT, PAVETT_CAL_FAIL,
                       PAVETT_BAD_ARGUMENT, PAVETT_REFUSED, PAVETT_LOST};
  std::vector<std::string> texts;
  for (int code : codes) {
    const char *text = pavett_error_text(code);
    check(text != nullptr && text[0] != '\0', "text for code " + std::to_string(code));
    texts.emplace_back(text ? text : "");
  }
  bool distinct = true;
  for (size_t i = 0; i < texts.size(); i++)
    for (size_t j = i + 1; j < texts.size(); j++)
      if (texts[i] == texts[j]) distinct = false;
  check(distinct, "texts are distinct");
  check(std::string(pavett_error_text(PAVETT_BAD_RATIO)).find("6 to 9") != std::string::npos,
        "bad ratio text names the range");
  check(std::string(pavett_error_text(PAVETT_CAL_FAIL)).find("cal_fail") != std::string::npos,
        "cal_fail text");
  check(std::string(pavett_error_text(PAVETT_LOST)).find("lol") != std::string::npos, "lost text");
  check(std::string(pavett_error_text(99)) == "unknown error code", "unknown code");
  check(std::string(pavett_error_text(-1)) == "unknown error code", "negative code");
}

}  // namespace

int main() {
  check(PAVETT_OK == 0 && PAVETT_BAD_RATIO == 1 && PAVETT_TIMEOUT == 2 && PAVETT_CAL_FAIL == 3 &&
            PAVETT_BAD_ARGUMENT == 4 && PAVETT_REFUSED == 5 && PAVETT_LOST == 6,
        "code values");
  test_good_ratio();
  test_bad_ratio();
  test_refused_ratio();
  test_gears();
  test_lock();
  test_calibrate_restarts();
  test_timeout();
  test_slow_bus();
  test_lost();
  test_cal_fail();
  test_status_decode();
  test_null_arguments();
  test_throwing_bus();
  test_two_devices();
  test_error_texts();
  std::printf("%d passed, %d failed\n", passed, failed);
  return failed == 0 ? 0 : 1;
}
