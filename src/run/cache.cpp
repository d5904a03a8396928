// Result cache keyed by the deck
#include "run/cache.hpp"

#include <sys/stat.h>

#include <algorithm>
#include <filesystem>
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

std::string resolve(const std::string& path, const fs::path& deck_dir)
{
    const fs::path target(path);
    return (target.is_absolute() ? target : deck_dir / target).lexically_normal().string();
}

std::string library_listing(const std::string& library_path)
{
    const fs::path top = fs::path(library_path).parent_path();
    if (!fs::is_directory(top)) throw Error("model library folder " + top.string() + " is missing");
    std::vector<std::string> entries;
    for (const auto& entry : fs::recursive_directory_iterator(top)) {
        if (!entry.is_regular_file()) continue;
        struct stat info {};
        if (stat(entry.path().c_str(), &info) != 0) throw Error("cannot stat " + entry.path().string());
        entries.push_back(fs::relative(entry.path(), top).string() + " " + std::to_string(info.st_size) + " " +
                          std::to_string(static_cast<long long>(info.st_mtime)));
    }
    std::sort(entries.begin(), entries.end());
    return join(entries, "\n");
}

}  // namespace

std::string ngspice_version()
{
    const std::string output = run_capture("ngspice -v 2>&1");
    for (const std::string& line : split_lines(output))
        if (line.find("ngspice-") != std::string::npos) return trim(line);
    throw Error("ngspice -v printed no version line");
}

std::string key_material(const std::string& deck_path, const std::string& version)
{
    const std::string deck = read_file(deck_path);
    const fs::path deck_dir = fs::path(deck_path).parent_path();
    std::string material = "ngspice " + version + "\n";
    int number = 0;
    for (const std::string& raw : split_lines(deck)) {
        ++number;
        const auto fields = split_whitespace(raw);
        if (fields.empty()) continue;
        const std::string keyword = to_lower(fields[0]);
        if (keyword == ".include" || keyword == ".inc") {
            if (fields.size() != 2) throw Error(deck_path + ":" + std::to_string(number) + ": garbled .include");
            const std::string path = resolve(unquote(fields[1]), deck_dir);
            material += "include " + unquote(fields[1]) + " " + sha256_hex(read_file(path)) + "\n";
        } else if (keyword == ".lib") {
            if (fields.size() != 3) throw Error(deck_path + ":" + std::to_string(number) + ": garbled .lib");
            const std::string path = resolve(unquote(fields[1]), deck_dir);
            if (!file_exists(path)) throw Error("model library " + path + " is missing");
            material += "lib " + unquote(fields[1]) + " " + fields[2] + "\n" + library_listing(path) + "\n";
        }
    }
    return material;
}

std::string cache_key(const std::string& deck_path, const std::string& version)
{
    return sha256_hex(read_file(deck_path) + "\n--\n" + key_material(deck_path, version));
}

std::string cache_root()
{
    return getenv_or("OMBER_CACHE", "build/cache");
}

bool fetch(const std::string& run_dir, const std::string& key)
{
    const fs::path entry = fs::path(cache_root()) / key;
    if (!fs::exists(entry / "complete")) return false;
    for (const auto& file : fs::directory_iterator(entry)) {
        if (file.path().extension() != ".tsv") continue;
        write_file_atomic((fs::path(run_dir) / file.path().filename()).string(), read_file(file.path().string()));
    }
    return true;
}

void store(const std::string& key, const std::map<std::string, Tsv>& tables, const std::string& material)
{
    const fs::path root(cache_root());
    const fs::path entry = root / key;
    if (fs::exists(entry / "complete")) return;
    const fs::path staging = root / (key + ".partial");
    fs::remove_all(staging);
    fs::create_directories(staging);
    for (const auto& [tag, table] : tables) write_file_atomic((staging / (tag + ".tsv")).string(), format_tsv(table));
    write_file_atomic((staging / "key.txt").string(), material);
    write_file_atomic((staging / "complete").string(), key + "\n");
    fs::remove_all(entry);
    fs::rename(staging, entry);
}

}  // namespace omber::run
