// Result cache keyed by the deck
#include "run/cache.hpp"

#include <filesystem>
#include <set>
#include <vector>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"

namespace fs = std::filesystem;

namespace omber::run {

namespace {

std::string unquote(const std::string& text)
{
    if (text.size() >= 2 && text.front() == '"' && text.back() == '"') return text.substr(1, text.size() - 2);
    return text;
}

std::string resolve(const std::string& path, const fs::path& from_dir)
{
    const fs::path target(path);
    return (target.is_absolute() ? target : from_dir / target).lexically_normal().string();
}

// Every file reached from text through .include and .lib, depth first; kit files carry no useful
// modification times, so each one is hashed by content
void collect(const std::string& text, const fs::path& dir, const std::string& source, std::set<std::string>& seen,
             std::string& material)
{
    int number = 0;
    for (const std::string& raw : split_lines(text)) {
        ++number;
        const auto fields = split_whitespace(raw);
        if (fields.empty()) continue;
        const std::string keyword = to_lower(fields[0]);
        if (keyword != ".include" && keyword != ".inc" && keyword != ".lib") continue;
        // A .lib with one field closes nothing here; it opens a section of the current file
        if (keyword == ".lib" && fields.size() == 2) continue;
        if (fields.size() < 2) throw Error(source + ":" + std::to_string(number) + ": garbled " + fields[0]);
        const std::string path = resolve(unquote(fields[1]), dir);
        if (!seen.insert(path).second) continue;
        if (!file_exists(path)) throw Error(source + ":" + std::to_string(number) + ": " + path + " is missing");
        const std::string content = read_file(path);
        material += "file " + path + " " + sha256_hex(content) + "\n";
        collect(content, fs::path(path).parent_path(), path, seen, material);
    }
}

}  // namespace

std::string ngspice_version()
{
    const std::string output = run_capture("ngspice -v 2>&1");
    for (const std::string& line : split_lines(output))
        if (line.find("ngspice-") != std::string::npos) return trim(line);
    throw Error("ngspice -v printed no version line");
}

std::string ngspice_spinit()
{
    const std::string binary = trim(run_capture("command -v ngspice"));
    const fs::path spinit = fs::path(binary).parent_path().parent_path() / "share/ngspice/scripts/spinit";
    if (!file_exists(spinit.string())) throw Error("cannot find ngspice's spinit at " + spinit.string());
    return spinit.string();
}

std::string key_material(const std::string& deck_path, const std::string& version, const std::string& spinit_path)
{
    std::string material = "ngspice " + version + "\n";
    material += "spinit " + sha256_hex(read_file(spinit_path)) + "\n";
    std::set<std::string> seen;
    collect(read_file(deck_path), fs::path(deck_path).parent_path(), deck_path, seen, material);
    return material;
}

std::string cache_key(const std::string& deck_path)
{
    return sha256_hex(read_file(deck_path) + "\n--\n" + key_material(deck_path, ngspice_version(), ngspice_spinit()));
}

std::string cache_root()
{
    return getenv_or("OMBER_CACHE", "build/cache");
}

bool run_has_no_points(const std::string& run_dir)
{
    const bool marker = file_exists(run_dir + "/no_points");
    const bool deck = file_exists(run_dir + "/deck.sp");
    if (marker && deck) throw Error(run_dir + " holds both a deck and a no_points marker");
    if (!marker && !deck) throw Error(run_dir + " holds no deck");
    return marker;
}

bool fetch(const std::string& run_dir, const std::string& key)
{
    const fs::path entry = fs::path(cache_root()) / key;
    if (!fs::exists(entry / "complete")) return false;
    write_file_atomic((fs::path(run_dir) / "run.log").string(), read_file((entry / "run.log").string()));
    return true;
}

void store(const std::string& key, const std::string& run_dir, const std::string& material)
{
    const fs::path root(cache_root());
    const fs::path entry = root / key;
    if (fs::exists(entry / "complete")) return;
    const fs::path staging = root / (key + ".partial");
    fs::remove_all(staging);
    fs::create_directories(staging);
    write_file_atomic((staging / "run.log").string(), read_file(run_dir + "/run.log"));
    write_file_atomic((staging / "deck.sp").string(), read_file(run_dir + "/deck.sp"));
    write_file_atomic((staging / "key.txt").string(), material);
    write_file_atomic((staging / "complete").string(), key + "\n");
    fs::remove_all(entry);
    fs::rename(staging, entry);
}

}  // namespace omber::run
